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
loads, no layout yet), after trim, from the command named in the last column. The corners are
those of signoff/lna.limits.toml: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
105 C) and ff_cold (1.32 V, -40 C).

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed, with their best figures,
in signoff/pending.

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
`make test` installs pytest if it is missing.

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
