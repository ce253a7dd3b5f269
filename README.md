# lna915

lna915 is a 915 MHz Q-enhanced bandpass LNA, built as hard IP on IHP SG13G2 with sg13_lv devices.
It amplifies the 902 to 928 MHz channel of a sub-GHz receiver and selects it at RF. A differential
inductively degenerated cascode drives an LC tank whose loss is partly cancelled by a negative-gm
cell of multi-tanh doublets, so the loaded Q rises from the inductors' 8 to about 30. A 4-bit MIM
bank centres the tank and a 5-bit current DAC sets the negative gm. Source followers drive the
mixer. In TEST, a small logic block steps the Q code up and kicks the tank at each step, and reports
the first code at which an envelope detector sees oscillation. A tester uses that code to screen
each die's tank quality.

```
            Lg               +------------- lna_core -------------+      L_T to VDD
 INP --||--UUU--+----------> | input pair, cascode --> tp/tn <--- |--+---UUU
 INN --||--UUU--+----------> |   (Ls to VSS)       multi-tanh Q   |  |
    DC block                 +---------------^-------------^------+  |
                                             |             |         +--> cap_bank <-- FCODE[3:0]
 IREF --> bias ------------------------------+--> q_dac ---+         +--> out_buffer --> OUTP/OUTN
                                                   ^ QSEL[4:0]       +--> env_det --> DET
 CLK, TEST, QCODE[4:0] --> test_ctrl ---------------+-- KICK --> kick --> tp
                              ^  SDO, DONE                           |
                              +------------- DET --------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | RF input, 100 ohm differential, DC-blocked on chip |
| OUTP, OUTN | output | RF output, source followers, for 0.5 pF per side |
| IREF | input | 50 uA reference current, sunk by the block |
| CLK | input | test logic clock, 10 MHz |
| FCODE[3:0] | input | centre-frequency code, static |
| QCODE[4:0] | input | Q code in normal mode, start code of the search in TEST |
| TEST | input | oscillation test mode; low holds the logic in reset |
| SDO, DONE | output | serial onset code {found, code[4:0]}, MSB first, and end of search |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Using it

These commands do all the set-up that a fresh machine needs and run the work:

```
make extract   # draws the core (make layout), extracts it and merges its parallel fingers
make model     # compiles the Verilog-A model with OpenVAF
make main      # trims and simulates the whole circuit at tt, printing its figures
make test      # the Python tests and the logic's Icarus testbench
make flow      # the test logic through the kit's stock OpenROAD flow, then its routed netlist in Icarus
```

They need ngspice 45 with its shared library and XSPICE code models, OpenVAF, Verilator (through
ngspice's vlnggen script), Icarus Verilog, KLayout's Python module with the kit's PCells, Magic and
Netgen (through signoff's extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, Python 3.11 with numpy, and the IHP SG13G2 kit under PDK_ROOT. `make test` installs
pytest and `make plots` matplotlib if either is missing. The standalone benches simulate the extracted core
when build/extracted holds it, and the schematic with LNA915_SCHEMATIC=1.

Outside CI, `make iip3` runs the transistor two-tone at tt and ff_cold (doc/linearity.md), `make
blocks` each block's own short bench (CORNER="tt ss_hot" picks corners), `make crossings` the
blocks at the crossings of the ranges, and `make detector-mismatch` the detector with mismatch
(doc/crossings.md). `make layout-plot` remakes doc/lna_core_layout.png and `make plots` the
datasheet's other plots (doc/datasheet.md).

## Sign-off

The project is signed off by `signoff`, which this project needs installed and does not contain.
`signoff run signoff/lna.toml` runs every bench at every corner and holds each figure to the
specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that
failed is on the pending list. While designing, one bench at one corner runs with
`signoff sim signoff/lna.toml BENCH --corner tt`.

| Bench | What it runs |
|---|---|
| rf | trim, then AC and .noise: gain, bandwidth, S11, noise figure, rejection, tank margin |
| main | trim, then a transient of a -40 dBm tone that stops: gain, ring-down, supply power |
| test | trim, onset by AC, then transients at onset +2 and onset -2 with the logic in d_cosim |
| kick | trim, then the kick two codes below onset: the ring in the 50 ns after it |
| qcell | DC sweep of the Q cell at every code: flatness, tail headroom and tail current |
| model | trim, DC sweeps of the Q cell and AC fits of the tank on the transistors, then the fitted Verilog-A model: gain against the transistors', onset, g3, two-tone IIP3 |
| search | the same fits, the detector's threshold, then test_ctrl's whole search from start code 8 on the model, the logic in d_cosim |
| logic | the Icarus testbench of test_ctrl and its reset test |
| flow | the stock OpenROAD flow on test_ctrl at the slow and fast corners with a 5% derate, then the routed netlist in Icarus with TEST released at 20 offsets |
| core_admittance (core.toml) | the extracted core's tank conductance at 915 MHz at codes 0 and 31 |

signoff/core.toml signs off the drawn core alone: the kit's DRC, LVS against spice/lna_core.spice,
and its own row. In signoff/lna.toml the core is simulated from the project's merged extraction, the
other blocks from their schematics.

CI (.ci/run) builds the d_cosim library from the RTL, draws and extracts the core, compiles the
model, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in
signoff/.

## Layout of the repository

spice/ holds one block a file, layout/ the klayout.db script of the drawn core, rtl/ the test
logic, model/ the Verilog-A model, flow/ the OpenROAD set-up of the logic, benches/ the ngspice
decks (blocks/ has each block's own short bench), lna915/ the Python (ngspice session,
measurements, trim, model fits, benches),
signoff/ the configuration and pending list, tests/ the pytest suite with cases/, faults/ and the
logic testbench, and doc/ the design review, the failure notes and the datasheet.

## Results

The drawn core (input pairs, cascodes and the Q cell's 35 unit doublets) is simulated from its
extraction: Magic's netlist of the layout, capacitance only, with its parallel MOS fingers merged
(make extract). The other blocks are schematics with junction areas and estimated wire loads.
"extracted core" in the table means that mix, and signoff itself labels such runs as schematic
because not every block is drawn. The model rows come from the Verilog-A model fitted at each
corner to that same extracted netlist, and the search row from the logic's whole search, in
d_cosim, on that model. All figures are after trim. The corners are those of
signoff/lna.limits.toml: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and
ff_cold (1.32 V, -40 C).

The table was made by doc/results_table.py from build/signoff/lna/spec/values.csv of the whole
`signoff run signoff/lna.toml` in .ci/run, in a fresh clone of commit fe3d5f5 with an empty HOME
(CI: 1511 s wall and 180 CPU minutes on 8 cores, core.toml SIGNOFF PASS, lna.toml SIGNOFF OPEN with
qcell_tail_change its only failure, which signoff/pending lists). A second whole CI run, on commit 8c4962a, whose
changes to the benches' Python alter no figure, gave the same table to every printed digit (1450 s
wall, 171 CPU minutes). Typical is tt. Worst is the worst
corner, or the worst of the 8 mismatch samples at tt for the rows that end in _mismatch, and both
ends for a row with two limits. The stretch rows gate nothing. Rows from kick_ring down are the
project's own.

signoff/core.toml passed whole in the same run: zero errors in the kit's DRC, an LVS match, its
own row (the onset estimate from the extracted core's tank conductance at 915 MHz) at every corner,
and the planted layout fault caught. The three planted faults of signoff/lna.toml (the kick
capacitor left open, the Q DAC's reference at four times its width, an off-by-one in the shifted-out
code) were each caught. The Q cell's linearity at DC, at 915 MHz, in the transistor two-tone and on
the model is in doc/linearity.md, and the search's codes at each corner are in the datasheet.

| Bench | Runs | CPU seconds in the run |
|---|---|---|
| rf | 4 | 132 |
| main | 4 | 1702 |
| test | 4 + 8 samples | 7134 |
| kick | 4 | 321 |
| qcell | 4 | 95 |
| model | 4 | 241 |
| search | 4 | 420 |
| flow | 1 | 78 |

Each figure is the sum of the cpu_s that the bench printed, which counts its ngspice or flow
processes and their children. The logic bench prints none. The rest of CI's time went to the
faults, core.toml and the builds.

The same rows with the schematic core (spice/lna_core.spice, no wiring) in place of the extraction
came from `signoff sim signoff/lna.toml BENCH --schematic --corner tt,ss_cold,ss_hot,ff_cold` on the
circuits of commit 1c9b999, which are those of this edition: rf and test in one run, stopped by hand
while it ran mismatch samples at ss_cold, which are left out here, and main, kick and qcell in a
second. Worst is over the four
corners, or over the 8 samples at tt for the _mismatch rows.

| Row | Typical (tt) | Worst | Worst at |
|---|---|---|---|
| gain_915 | 23.71 dB | 20.62 | ss_hot |
| gain_band | 21.63 dB | 18.73 | ss_hot |
| bandwidth | 30.51 MHz | 34.92 | ss_hot |
| s11 | -23.48 dB | -12.67 | ff_cold |
| noise_figure (and its stretch) | 4.52 dB | 6.10 | ss_hot |
| rejection_775 (stretch) | 19.93 dB | 18.28 | ss_hot |
| tank_margin | 6 codes | 5 | ff_cold |
| main | 23.69 dB | 20.63 | ss_hot |
| ringdown | 187.9 dB | 185.1 | ff_cold |
| power | 9.11 mW | | |
| test_above_swing / _mismatch | 1112 mVpp | 1031 / 1018 | ss_hot / tt sample 5 |
| test_above_detect / _mismatch | 1 | 1 / 1 | every corner and sample |
| test_below_swing / _mismatch | 6.55 mVpp | 6.61 / 6.62 | ff_cold / tt sample 8 |
| test_below_detect / _mismatch | 0 | 0 / 0 | every corner and sample |
| kick_ring | 6.55 mVpp | 6.23 | ss_hot |
| q_step / _mismatch | 0.0497 | 0.0564 / 0.0499 | ff_cold / tt sample 1 |
| onset_window / _mismatch | 17 codes | 14 to 19 / 17 | ff_cold, ss_hot / every sample |
| bank_margin | 7 codes | 2 | ss_cold, ss_hot, ff_cold |
| q_cell_rf_flatness | -2.84% | -3.72 to -1.84 | ff_cold, ss_hot |
| ring_q | 0.9969 | 0.9966 to 0.9973 | ss_hot, ss_cold |
| blocker_ringdown | 125.3 dB | 123.1 | ff_cold |
| qcell_flatness | 3.82% | 4.70 | ss_cold |
| qcell_rise | 100.0% | 100.0 | every corner |
| qcell_tail_change | 0.70% | 1.79, missed | ss_hot |
| qcell_tail_margin | 42.3 mV | 11.6 | ss_hot |

On the schematic the centre codes are 7 at tt, 2 at both slow corners and 13 at ff_cold, and the
fractional onset is 16.42 at tt (13.95 at ff_cold to 18.93 at ss_hot, 16.29 to 16.83 over the
samples).

The rows of the specification and the project, from the whole sign-off run of fe3d5f5 (extracted core, model and logic):

| Row | Limit | Typical (tt) | Worst | Worst at | Bench | From |
|---|---|---|---|---|---|---|
| gain_915 | >= 18 dB | 22.95 | 20.62 | ss_hot | rf | extracted core |
| gain_band | >= 15 dB | 20.64 | 18.74 | ss_hot | rf | extracted core |
| bandwidth | <= 45 MHz | 32.82 | 37.93 | ss_cold | rf | extracted core |
| s11 | <= -8 dB | -20.34 | -11.47 | ff_cold | rf | extracted core |
| noise_figure | <= 8 dB | 4.475 | 6.031 | ss_hot | rf | extracted core |
| noise_figure_stretch (stretch) | <= 6 dB | 4.475 | 6.031 | ss_hot | rf | extracted core |
| rejection_775 (stretch) | >= 18 dB | 19.13 | 17.36 | ss_cold | rf | extracted core |
| tank_margin | >= 4 codes | 7 | 5 | ff_cold | rf | extracted core |
| main_typical | >= 18 dB | 22.89 | 22.89 | tt | main | extracted core |
| main | >= 18 dB | 22.89 | 20.59 | ss_hot | main | extracted core |
| ringdown | >= 20 dB | 187 | 184.4 | ff_cold | main | extracted core |
| power | <= 18 mW | 8.889 | 8.889 | tt | main | extracted core |
| test_above_swing | >= 200 mVpp | 1126 | 764.4 | ss_cold | test | extracted core |
| test_above_detect | >= 1  | 1 | 1 | ff_cold | test | extracted core |
| test_below_swing | <= 20 mVpp | 7.387 | 7.387 | tt | test | extracted core |
| test_below_detect | <= 0  | 0 | 0 | tt | test | extracted core |
| test_above_swing_mismatch | >= 200 mVpp |  | 951.7 | tt sample 6 | test | extracted core |
| test_above_detect_mismatch | >= 1  |  | 1 | tt sample 1 | test | extracted core |
| test_below_swing_mismatch | <= 20 mVpp |  | 7.259 | tt sample 8 | test | extracted core |
| test_below_detect_mismatch | <= 0  |  | 0 | tt sample 8 | test | extracted core |
| iip3 | >= -22 dBm | -14.98 | -16.21 | ff_cold | model | model, fitted to the extracted core |
| model_gain | <= 1.5 dB | 0.03165 | 0.3957 | ff_cold | model | model against extracted core |
| onset_search | <= 1 LSB | 0 | 1 | ss_cold | search | logic on the model |
| logic_bench | <= 0  | 0 | 0 | tt | logic | RTL |
| logic_reset | <= 0  | 0 | 0 | tt | logic | RTL |
| flow_setup_slack | >= 0 ns | 78.67 | 78.67 | tt | flow | routed layout |
| flow_hold_slack | >= 0 ns | 0.1237 | 0.1237 | tt | flow | routed layout |
| flow_route_violations | <= 0  | 0 | 0 | tt | flow | routed layout |
| kick_ring | >= 2 and <= 8 mVpp | 6.642 | 6.243 to 6.642 | ss_hot, tt | kick | extracted core |
| model_g3 | >= 0.6 and <= 1.4  | 1.091 | 1.074 to 1.105 | ff_cold, ss_hot | model | model against extracted core |
| q_step | <= 0.065  | 0.0559 | 0.06365 | ff_cold | rf | extracted core |
| q_step_mismatch | <= 0.065  |  | 0.05812 | tt sample 6 | test | extracted core |
| onset_window | >= 5 and <= 28 codes | 17 | 13 to 19 | ff_cold, ss_hot | rf | extracted core |
| onset_window_mismatch | >= 5 and <= 28 codes |  | 15 to 17 | tt sample 6, tt sample 8 | test | extracted core |
| bank_margin | >= 2 codes | 7 | 2 | ff_cold | rf | extracted core |
| q_cell_rf_flatness | >= -5 and <= 2 % | -3.247 | -4.238 to -2.036 | ff_cold, ss_hot | main | extracted core |
| ring_q | >= 0.8 and <= 1.2  | 0.9962 | 0.9956 to 0.9969 | ss_hot, ff_cold | main | extracted core |
| blocker_ringdown | >= 20 dB | 124.2 | 122.6 | ff_cold | main | extracted core |
| qcell_flatness | <= 5 % | 3.941 | 4.846 | ss_cold | qcell | extracted core |
| qcell_rise | <= 102 % | 100 | 100 | ss_hot | qcell | extracted core |
| qcell_tail_change | <= 1 % | 0.6928 | 1.674 | ss_hot | qcell | extracted core |
| qcell_tail_margin | >= 0 mV | 42.77 | 13.76 | ss_hot | qcell | extracted core |
| flow_release | <= 0  | 0 | 0 | tt | flow | routed layout |
