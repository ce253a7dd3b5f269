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

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire
loads, no layout yet), after trim, from the bench named in its row. The corners are
those of signoff/lna.limits.toml: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
105 C) and ff_cold (1.32 V, -40 C).

The table was made by doc/results_table.py from build/signoff/lna/spec/values.csv of the
whole `signoff run signoff/lna.toml` in .ci/run, on the commit that rebuilt the envelope
detector. Typical is tt; worst is the worst corner, or the worst of the 8 mismatch samples at tt for
the rows that end in _mismatch. The stretch rows gate nothing.

| Row | Limit | Typical (tt) | Worst | Worst at | Bench | From |
|---|---|---|---|---|---|---|
| gain_915 | >= 18 dB | 23.46 | 21.76 | ss_hot | rf | schematic |
| gain_band | >= 15 dB | 21.71 | 19.69 | ss_hot | rf | schematic |
| bandwidth | <= 45 MHz | 31.35 | 33.25 | ss_cold | rf | schematic |
| s11 | <= -8 dB | -25.08 | -13.07 | ff_cold | rf | schematic |
| noise_figure | <= 8 dB | 4.509 | 6.127 | ss_hot | rf | schematic |
| noise_figure_stretch (stretch) | <= 6 dB | 4.509 | 6.127 | ss_hot | rf | schematic |
| rejection_775 (stretch) | >= 18 dB | 19.6 | 18.53 | ss_cold | rf | schematic |
| tank_margin | >= 4 codes | 7 | 6 | ff_cold | rf | schematic |
| main_typical | >= 18 dB | 23.33 | 23.33 | tt | main | schematic |
| main | >= 18 dB | 23.33 | 21.71 | ss_hot | main | schematic |
| ringdown | >= 20 dB | 187.5 | 184.8 | ff_cold | main | schematic |
| power | <= 18 mW | 7.706 | 7.706 | tt | main | schematic |
| test_above_swing | >= 200 mVpp | 595.1 | 520.2 | ss_cold | test | schematic |
| test_above_detect | >= 1  | 1 | 1 | ff_cold | test | schematic |
| test_below_swing | <= 20 mVpp | 6.721 | 6.753 | ff_cold | test | schematic |
| test_below_detect | <= 0  | 0 | 0 | tt | test | schematic |
| test_above_swing_mismatch | >= 200 mVpp |  | 575.2 | tt sample 3 | test | schematic |
| test_above_detect_mismatch | >= 1  |  | 1 | tt sample 1 | test | schematic |
| test_below_swing_mismatch | <= 20 mVpp |  | 6.809 | tt sample 5 | test | schematic |
| test_below_detect_mismatch | <= 0  |  | 0 | tt sample 8 | test | schematic |
| iip3 | >= -22 dBm | not built | | | model | |
| model_gain | <= 1.5 dB | not built | | | model | |
| onset_search | <= 1 LSB | not built | | | search | |
| logic_bench | <= 0  | 0 | 0 | tt | logic | RTL |
| logic_reset | <= 0  | 0 | 0 | tt | logic | RTL |
| flow_setup_slack | >= 0 ns | not built | | | flow | |
| flow_hold_slack | >= 0 ns | not built | | | flow | |
| flow_route_violations | <= 0  | not built | | | flow | |
| kick_ring | >= 2 and <= 8 mVpp | 6.564 | 6.275 | ss_hot | test | schematic |

Rows of the specification that are not met or not built yet are listed, with their best figures,
in signoff/pending. The Q cell's own DC bench (`signoff sim signoff/lna.toml qcell --corner tt`)
gives 5.9 mS of negative gm per side at QCODE 8, falling to 4.9 mS at 0.4 V and 2.8 mS at 0.85 V
peak differential, so the first cut compresses well inside the swing that the IIP3 row will need.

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

Two commands do all the set-up that a fresh machine needs and run the work:

```
make main    # trims and simulates the whole circuit at tt, printing its figures
make test    # the Python tests and the logic's Icarus testbench
```

Both need ngspice 45 with its shared library and XSPICE code models, Verilator (through ngspice's
vlnggen script), Icarus Verilog, Python 3.11 with numpy, and the IHP SG13G2 kit under PDK_ROOT.
`make test` installs pytest if it is missing. `make plots` remakes the datasheet's plots in doc/
(doc/plots.py, which needs matplotlib).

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
| qcell | DC sweep of the Q cell: small-signal and describing-function gm |
| logic | the Icarus testbench of test_ctrl and its reset test |

CI (.ci/run) builds the d_cosim library from the RTL, runs `make test`, prints signoff/pending and
runs `signoff run` on every configuration in signoff/.

## Layout of the repository

spice/ holds one block a file, rtl/ the test logic, benches/ the ngspice decks (blocks/ has each
block's own short bench), lna915/ the Python (ngspice session, measurements, trim, benches),
signoff/ the configuration and pending list, tests/ the pytest suite with cases/, faults/ and the
logic testbench, and doc/ the design review, the failure notes and the datasheet.
