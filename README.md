# lna915

lna915 is a 915 MHz Q-enhanced bandpass LNA, built as hard IP on IHP SG13G2 with sg13_lv devices.
It amplifies the 902 to 928 MHz channel of a sub-GHz receiver and selects it at RF. A differential
inductively degenerated cascode drives an LC tank whose loss is partly cancelled by a negative-gm
cell of multi-tanh doublets, so the loaded Q rises from the inductors' 8 to about 25. A 4-bit MIM
bank centres the tank and a 5-bit current DAC sets the negative gm. Source followers drive the
mixer. In TEST, a small logic block steps the Q code up and kicks the tank at each step, and reports
the first code at which an envelope detector sees oscillation. A tester uses that code to screen
each die's tank quality.

```
            Lg               +------------- lna_core -------------+      L_T to VDD
 INP --||--UUU--+----------> | input pair, cascode --> tp/tn <--- |--+---UUU
 INN --||--UUU--+----------> |   (Ls to VSS)       multi-tanh Q   |  |
  input_pad                  +---------------^-------------^------+  |
                                             |             |         +--> cap_bank <-- FCODE[3:0]
 IREF --> bias ------------------------------+--> q_dac ---+         +--> out_buffer --> OUTP/OUTN
                                                   ^ QSEL[4:0]       +--> env_det --> DET
 CLK, TEST, PD, QCODE --> test_ctrl ---------------+-- KICK --> kick --> tp, tn
                              ^  SDO, DONE                           |
                              +------------- DET --------------------+
```

Every analog block is drawn (layout/, one script a block) and simulated from its extraction in
every bench. Only the six inductors, which are lumped models off the drawn blocks, and the test
logic, which runs as RTL in d_cosim, are not.

## Results

The table comes from one whole CI run (.ci/run) in a fresh clone of commit 29c14a3 with an empty
HOME, on eight cores: exit 0, 1657 s wall and 125.3 CPU minutes. Every configuration gave
SIGNOFF PASS except env_det.toml, lna.toml and lna915_macro.toml, which gave SIGNOFF OPEN on rows
listed in signoff/pending: the detector's threshold under mismatch, in lna.toml onset_search (at tt
and ss_cold), test_below_detect_mismatch (one sample) and qcell_tail_change (ss_hot), and the
macro's bank margin at the slow corners. Every planted fault was caught, and 388 tests passed with
10 listed misses. Every analog block is simulated from its extraction
(Sign-off, below); the inductors are lumped models and the test logic is RTL in d_cosim. The model
rows come from the Verilog-A model fitted at each corner to the same netlists, and onset_search
from the logic's whole search on that model. All figures are after trim. Typical is tt (1.2 V,
27 C); worst is the worst of tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold
(1.32 V, -40 C), or of 8 mismatch samples at tt for the rows that end in _mismatch, and both ends
for a row with two limits. Stretch rows gate nothing. The table was made by doc/results_table.py
from that run's build/signoff/lna/spec/values.csv.

| Row | Limit | Typical (tt) | Worst | Worst at | Bench | From |
|---|---|---|---|---|---|---|
| gain_915 | >= 18 dB | 24.24 | 23.73 | ff_cold | rf | every block extracted (signoff: schematic) |
| gain_band | >= 15 dB | 22.07 | 21.73 | ss_hot | rf | every block extracted (signoff: schematic) |
| bandwidth | <= 45 MHz | 31.12 | 34.74 | ff_cold | rf | every block extracted (signoff: schematic) |
| s11 | <= -8 dB | -19.1 | -11.7 | ff_cold | rf | every block extracted (signoff: schematic) |
| noise_figure | <= 8 dB | 4.054 | 5.25 | ss_hot | rf | every block extracted (signoff: schematic) |
| noise_figure_stretch (stretch) | <= 6 dB | 4.054 | 5.25 | ss_hot | rf | every block extracted (signoff: schematic) |
| rejection_775 (stretch) | >= 18 dB | 19.6 | 19.07 | ff_cold | rf | every block extracted (signoff: schematic) |
| tank_margin | >= 4 codes | 5 | 5 | ff_cold | rf | every block extracted (signoff: schematic) |
| main_typical | >= 18 dB | 24.11 | 24.11 | tt | main | every block extracted (signoff: schematic) |
| main | >= 18 dB | 24.11 | 23.6 | ff_cold | main | every block extracted (signoff: schematic) |
| ringdown | >= 20 dB | 99.01 | 90.8 | ss_hot | main | every block extracted (signoff: schematic) |
| power | <= 18 mW | 9.335 | 9.335 | tt | main | every block extracted (signoff: schematic) |
| test_above_swing | >= 200 mVpp | 356.3 | 319.6 | ss_cold | test | every block extracted (signoff: schematic) |
| test_above_detect | >= 1  | 1 | 1 | ff_cold | test | every block extracted (signoff: schematic) |
| test_below_swing | <= 20 mVpp | 6.466 | 6.541 | ff_cold | test | every block extracted (signoff: schematic) |
| test_below_detect | <= 0  | 0 | 0 | tt | test | every block extracted (signoff: schematic) |
| test_above_swing_mismatch | >= 200 mVpp |  | 277.9 | tt sample 1 | test | every block extracted (signoff: schematic) |
| test_above_detect_mismatch | >= 1  |  | 1 | tt sample 1 | test | every block extracted (signoff: schematic) |
| test_below_swing_mismatch | <= 20 mVpp |  | 6.763 | tt sample 3 | test | every block extracted (signoff: schematic) |
| test_below_detect_mismatch | <= 0  |  | 1 | tt sample 8 | test | every block extracted (signoff: schematic) |
| iip3 | >= -22 dBm | -16.64 | -16.86 | ss_cold | model | model, fitted to the extracted blocks |
| model_gain | <= 1.5 dB | 0.02333 | 0.3766 | ff_cold | model | model against extracted blocks |
| onset_search | <= 1 LSB | 2 | 2 | tt | search | logic on the model |
| logic_bench | <= 0  | 0 | 0 | tt | logic | RTL |
| logic_reset | <= 0  | 0 | 0 | tt | logic | RTL |
| flow_setup_slack | >= 0 ns | 78.7 | 78.7 | tt | flow | routed layout |
| flow_hold_slack | >= 0 ns | 0.1172 | 0.1172 | tt | flow | routed layout |
| flow_route_violations | <= 0  | 0 | 0 | tt | flow | routed layout |

The project's own rows, each drawn block's own row, the CPU time of each bench, the production
test and the response plots are in the datasheet (doc/datasheet.md).

## The macro

An integrator places lna915 as one drawn block, lna915_macro, 502.6 x 1088.7 um, with its LEF
abstract (build/layout/lna915_macro.lef, from `make layout`). layout/lna915.py places the eight drawn
blocks and the routed test logic from the flow's GDS on the tank's axis and writes out their
wiring: tp and tn on mirrored tracks, the twelve tail lines as pairs, VDD and VSS as rings on
TopMetal2 with straps. The six inductors stay off the macro, and their nets are pins on TopMetal1 at
the RF edge, with tp and tn beside the bank's fixed MIMs (29 mohm a side from pin to the bank's
plate, printed by the script). Digital pins are on the south edge and RF pins on the north edge.
x is the pin's centre from the macro's lower-left corner.

![lna915 macro](doc/macro_layout.png)

| Pin | Direction | Layer | Edge | x (um) | Width (um) |
|---|---|---|---|---|---|
| ap, an | inout | TopMetal1 | north | 78.7, 178.7 | 16 |
| inp, inn | inout | TopMetal1 | north | 103.7, 153.7 | 20 |
| sp, gp, gn, sn | inout | TopMetal1 | north | 197.0, 205.4, 213.8, 222.2 | 4.5, 4, 4, 4.5 |
| tp, tn | inout | TopMetal1 | north | 297.3, 344.7 | 30 |
| outp, outn | output | Metal3 | north | 231.0, 411.0 | 0.3 |
| sdo, clk | output, input | Metal3 | south | 31.8, 33.0 | 0.3 |
| qcode4, qcode2 | input | Metal3 | south | 114.1, 116.0 | 0.3 |
| fcode3 to fcode0 | input | Metal3 | south | 191.4 to 193.2 | 0.3 |
| pd, test, iref | input, input, inout | Metal3 | south | 203.4, 204.0, 204.6 | 0.3 |
| qcode0, qcode1, qcode3, done | input, output | Metal3 | south | 205.2, 205.8, 206.4, 207.0 | 0.3 |
| vdd | inout | TopMetal2 | south | 369.0 | 16 |
| vss | inout | TopMetal1 | south | 393.0 | 16 |

signoff/lna915_macro.toml judges the macro: DRC, LVS against spice/lna915_macro.spice with the
logic at gate level, the LEF check, and one row, the bank margin after trim on the macro's merged
extraction with the inductors around it. That row is the one figure that includes the wiring
between the blocks. It misses at the slow corners (signoff/pending), as does the balance of several
matched pairs of the macro.

## Using it

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | RF input, 100 ohm differential, DC-blocked on chip |
| OUTP, OUTN | output | RF output, source followers, for 0.5 pF per side; held at VDD in power-down |
| IREF | input | 50 uA reference current, sunk by the block; switched to VSS in power-down |
| CLK | input | test logic clock, 10 MHz |
| FCODE[3:0] | input | centre-frequency code, static |
| QCODE[4:0] | input | Q code in normal mode, start code of the search in TEST |
| TEST | input | oscillation test mode, low holds the logic in reset |
| PD | input | power-down, active high: every bias and the detector off, the logic held in reset |
| SDO | output | serial onset code {found, code[4:0]}, MSB first |
| DONE | output | end of search, high until TEST falls |
| VDD, VSS | supply | 1.08 to 1.32 V |

The subcircuit is `lna915 inp inn outp outn iref clk test pd fcode3 fcode2 fcode1 fcode0 qcode4
qcode3 qcode2 qcode1 qcode0 sdo done vdd vss` in spice/lna915.spice, with the six inductors
included as lumped models. The datasheet (doc/datasheet.md) gives the power-down and wake-up
figures and the order in which a system wakes the block and trims it.

```
make main      # draws and extracts every block, builds the model and the d_cosim library, then
trims and simulates the whole circuit at tt
make test      # the Python tests and the logic's Icarus testbench
```

These two commands do all the set-up that a fresh clone needs. They need ngspice 45 with its shared
library and XSPICE code models, OpenVAF, Verilator (through ngspice's vlnggen script), Icarus
Verilog, KLayout's Python module with the kit's PCells, Magic and Netgen (through signoff's
extraction), Python 3.11 with numpy, and the IHP SG13G2 kit under PDK_ROOT. `make test` installs
pytest and `make plots` matplotlib if either is missing. The standalone benches simulate the drawn
blocks from build/extracted, and the schematics with LNA915_SCHEMATIC=1.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws every block from its script in layout/ into build/layout, then the macro and its LEF (the flow runs first in a fresh clone; no GDS is kept in the repository) |
| `make layout-blocks`, `make extract-blocks` | the drawn blocks alone, or those in BLOCKS, without the macro |
| `make extract` | extracts every block and the macro through signoff, merges the parallel fingers of each, and prints the balance of the core's and the macro's matched pairs |
| `make screen` | the production screen outside CI: escapes over the tank coils' Q and the trim's drift with temperature (doc/screen.md) |
| `make flow` | the test logic through the kit's stock OpenROAD flow, then its routed netlist in Icarus |
| `make iip3` | the transistor two-tone at all four corners, outside CI (doc/linearity.md) |
| `make blocks`, `make crossings`, `make detector-mismatch` | each block's own short bench at CORNER, at the crossings of the ranges, and the detector under mismatch (doc/crossings.md) |
| `make plots`, `make layout-plot` | the datasheet's plots, doc/layout_blocks.png with every drawn block at one scale, and doc/macro_layout.png |

## Sign-off

The project is signed off by `signoff`, which this project needs installed and does not contain.
`signoff run signoff/NAME.toml` runs every check of a configuration. Only a last line of SIGNOFF
PASS means signed off. SIGNOFF OPEN means that all that failed is on the pending list
(signoff/pending), which also lists every part not built yet. While designing, one bench at one
corner runs with `signoff sim signoff/lna.toml BENCH --corner tt`.

signoff/lna.toml holds every row of the specification and the project's rows on the whole circuit,
at tt, ss_cold, ss_hot and ff_cold. signoff/core.toml and one configuration for each other drawn
block (bias, cap_bank, env_det, input_pad, kick, out_buffer, q_dac) sign off that block alone: the
kit's DRC, LVS against its schematic, its capacitance-only extraction, and one row of its own on the
extracted netlist at every corner from a short deck in benches/blocks. Each layout script prints a
table of its high-current paths (current, layer, width, cuts, density over the kit's limit and IR
drop from the tech LEF) and checks that the block's VSS is one metal net, and a test reads those
tables. signoff/lna915_macro.toml signs off the macro (The macro, above).

signoff's DRC and the kit's own run_drc.py miss breaches of three of the kit's rules in these
layouts (a tool row in signoff/pending): Mn.e (0.24 um beside a Metal2 to Metal5 line wider than
0.39 um over a run of more than 1 um), TM2.bR (5 um beside a TopMetal2 line wider than 5 um over a
run of more than 50 um) and LU.b (every part of N+ Activ outside NWell within 20 um of a substrate
tie). lna915/layout_rules.py checks these three, and tests/test_layout_rules.py runs it in
`make test` on every drawn layout and the macro, which keep all three, and on copies of the output
buffer, the Q DAC and the macro with a deliberate test bug that breaks one rule each.

Every bench of lna.toml simulates the drawn blocks extracted, capacitance only. lna_core, cap_bank,
q_dac, out_buffer and env_det are simulated from the project's merged netlist (make extract), in
which Magic's parallel fingers are summed as LVS sums them and Magic's wiring capacitance is kept;
input_pad, kick and bias, which have few devices, from Magic's netlist as signoff extracts it. The
six inductors are lumped models and test_ctrl is RTL in d_cosim, which signoff notes as "simulated
from the SPICE netlist, with no layout extracted", and its row labels call such runs schematic. The
isolated wells of the output followers are drawn, but neither signoff's LVS nor Magic reads the
kit's isolbox, so their junctions are added in spice/lna915.spice (a tool row in signoff/pending).

| Bench | What it runs |
|---|---|
| rf | trim, then AC and .noise: gain, bandwidth, S11, noise figure and its contributions by group, rejection, tank margin, Q steps |
| main | trim, then a -40 dBm tone that stops (gain, ring-down, supply power) and a -20 dBm tone whose free ring gives the Q cell's gm at RF |
| test | trim, onset by AC, then transients at onset +2 and onset -2 with the logic in d_cosim, and the kick's ring |
| kick_edges | trim, then the ring after each edge of KICK at the trimmed codes with the peak at 911 and 919 MHz |
| power_down | trim, the IP's supply current with PD high and its five largest leakage paths, then the wake-up from PD falling at the trimmed codes |
| qcell | DC sweep of the Q cell at every code: flatness, tail headroom and tail current |
| model | trim, DC sweeps of the Q cell and AC fits of the tank on the transistors, then the fitted Verilog-A model: gain against the transistors', onset, g3, two-tone IIP3 |
| search | the same fits, the detector's threshold, then test_ctrl's whole search from start code 8 on the model, the logic in d_cosim |
| logic | the Icarus testbench of test_ctrl and its reset test |
| flow | the stock OpenROAD flow on test_ctrl at the slow and fast corners with a 5% derate, then the routed netlist in Icarus with TEST released at 20 offsets |

CI (.ci/run) installs what it uses, runs `make clean`, `make main` and `make test`, prints
signoff/pending, runs `signoff run` on every configuration in signoff/, and prints its wall time
and CPU minutes.

## Layout of the repository

spice/ holds one block a file, layout/ one klayout.db script a drawn block (drawing.py holds the
helpers they share), rtl/ the test logic, model/ the Verilog-A model, flow/ the OpenROAD set-up of
the logic, benches/ the ngspice decks (blocks/ has each block's own short benches), lna915/ the
Python (ngspice session, measurements, trim, model fits, benches), signoff/ the configurations and
pending list, tests/ the pytest suite with cases/, faults/ and the logic testbench, and doc/ the
datasheet, the design review, the failure notes, the linearity and test-mode notes and the plots.
