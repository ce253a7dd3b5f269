# lna915 datasheet

lna915 is a 915 MHz low-noise amplifier for the 902 to 928 MHz band, built as hard IP on IHP
SG13G2. It is a differential inductively degenerated cascode whose LC load is Q-enhanced by a
negative-gm cell of multi-tanh doublets, so it selects the channel at RF as well as amplifying it.
Each die is trimmed once with two static codes. FCODE centres the tank and QCODE sets its Q. A test
mode steps the Q code up until the tank oscillates and reports that code, which a production
tester uses to screen each die's tank quality.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | RF input, 100 ohm differential, DC-blocked on chip |
| OUTP, OUTN | output | RF output, source followers, for 0.5 pF per side; at VDD in power-down |
| IREF | input | 50 uA reference current, sunk by the block |
| CLK | input | test logic clock, 10 MHz |
| FCODE[3:0] | input | centre-frequency code, static |
| QCODE[4:0] | input | Q code in normal mode, start code of the search in TEST |
| TEST | input | oscillation test mode, low holds the logic in reset |
| PD | input | power-down, active high: every bias off, the logic held in reset, OUTP and OUTN held at VDD |
| SDO | output | serial onset code {found, code[4:0]}, MSB first |
| DONE | output | end of search, high until TEST falls |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating range

| Quantity | Range |
|---|---|
| Supply (VDD) | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 105 C |
| Devices | sg13_lv |
| Reference current (IREF) | 50 uA |
| CLK | 10 MHz |
| Source | 100 ohm differential |
| Load at OUTP and OUTN | 0.5 pF per side |

## Normal operation

With TEST low the test logic is held in reset, the detector and the kick are off, and QSEL follows
QCODE. FCODE switches the tank's 4-bit MIM bank, 0.18 pF per side a code, and a higher code lowers
the peak by about 0.9%. QCODE switches the tails of the Q cell's binary-weighted groups of unit
doublets, which add negative conductance to that of an always-on base group. The onset is the lowest
QCODE at which the real part of the tank's differential admittance at resonance is negative. At and
above it the tank oscillates, so the operating code is always held at least four codes below it.

Both codes are picked per die by the Python trim (lna915.trim), which runs on the die's own AC
response in this order:

1. At QCODE 0, FCODE is set to the code whose peak lies nearest 915 MHz. Two runs seven codes
   apart give the slope, since 1/f^2 is linear in the bank's capacitance, and the neighbours are
   then tried until the nearest is found.
2. The onset is found by bisection on the sign of the tank's conductance.
3. Among the codes at least four below onset whose 3-dB bandwidth is at most 38 MHz, QCODE is the
   lowest whose rejection at 775 MHz is at least 19 dB, since the widest bandwidth gives the best
   IIP3. When no code reaches 19 dB, it is the one with the most rejection. The rejection of each
   code is read at 775 MHz scaled by its peak's offset from 915 MHz, because the Q code pulls the
   peak up by as much as 9 MHz before FCODE is centred again.
4. FCODE is centred again at that QCODE. Because the tank's loss moves with frequency, the onset
   is found again at the final FCODE and QCODE is lowered if it is then less than four codes below.

The trim takes at most 30 AC runs. It stops with an error, and prints the runs it made, when no
legal code gives a bandwidth of 45 MHz or less, or when FCODE saturates with the peak more than
4.1 MHz from 915 MHz. With every block extracted at tt it picks FCODE 7 and QCODE 10, with the
onset at QCODE 15 (make plots, commit 4a21e57).

## Results

The specification's rows are in README. The tables come from one whole CI run (.ci/run) in a fresh
clone of commit 710f037 with an empty HOME, on six cores (taskset -c 2-7): exit 0, 1200 s wall and
82.3 CPU minutes. Every configuration gave SIGNOFF PASS except lna.toml, which gave SIGNOFF OPEN on
qcell_tail_change alone, a row listed in signoff/pending; every planted fault was caught and 315
tests passed. The same CI under `taskset -c 0,1`, as on a 2-core machine, took 2714 s wall and 84.3
CPU minutes. A later run on six cores of commit 1cce667, whose only change was a GDS-identical refactor of
the core's layout script, gave the same results in 1581 s wall and 112.6 CPU minutes: the CPU time
of identical work varies with the host's load (signoff/pending).
Every analog block is simulated from its extraction, capacitance only: lna_core, cap_bank, q_dac,
out_buffer and env_det from the merged netlist of make extract, input_pad, kick and bias from
Magic's netlist as signoff extracts it. The inductors are lumped models and test_ctrl runs as RTL in
d_cosim, so signoff labels these runs "schematic", and the From column gives both. The
model rows come from the Verilog-A model fitted at each corner to the same netlists, and
onset_search from the logic's whole search on that model. Worst is the worst corner, or the worst
of 8 mismatch samples at tt for the _mismatch rows, and both ends for a row with two limits.

### The project's own rows

| Row | Limit | Typical (tt) | Worst | Worst at | Bench | From |
|---|---|---|---|---|---|---|
| kick_ring | >= 2 and <= 8 mVpp | 6.455 | 6.246 to 6.663 | ss_hot, ff_cold | test | every block extracted (signoff: schematic) |
| kick_return | <= -20 dB | -26.08 | -24.77 | ff_cold | kick_edges | every block extracted (signoff: schematic) |
| kick_edge_ring | >= 2 and <= 8 mVpp | 6.097 | 6.097 to 6.19 | tt, ff_cold | kick_edges | every block extracted (signoff: schematic) |
| model_g3 | >= 0.6 and <= 1.4  | 1.106 | 1.084 to 1.122 | ff_cold, ss_hot | model | model against extracted blocks |
| q_step | <= 0.065  | 0.0576 | 0.06479 | ff_cold | rf | every block extracted (signoff: schematic) |
| q_step_mismatch | <= 0.065  |  | 0.0592 | tt sample 2 | test | every block extracted (signoff: schematic) |
| onset_window | >= 5 and <= 28 codes | 15 | 13 to 19 | ff_cold, ss_hot | rf | every block extracted (signoff: schematic) |
| onset_window_mismatch | >= 5 and <= 28 codes |  | 15 to 17 | tt sample 2, tt sample 8 | test | every block extracted (signoff: schematic) |
| bank_margin | >= 2 codes | 7 | 2 | ss_cold | rf | every block extracted (signoff: schematic) |
| q_cell_rf_flatness | >= -5 and <= 2 % | -3.365 | -4.072 to -2.246 | ff_cold, ss_hot | main | every block extracted (signoff: schematic) |
| ring_q | >= 0.8 and <= 1.2  | 0.9965 | 0.9959 to 0.9968 | ss_cold, ff_cold | main | every block extracted (signoff: schematic) |
| blocker_ringdown | >= 20 dB | 84.49 | 84.49 | tt | main | every block extracted (signoff: schematic) |
| qcell_flatness | <= 5 % | 3.941 | 4.846 | ss_cold | qcell | every block extracted (signoff: schematic) |
| qcell_rise | <= 102 % | 100 | 100 | ss_hot | qcell | every block extracted (signoff: schematic) |
| qcell_tail_change | <= 1 % | 0.6928 | 1.674 | ss_hot | qcell | every block extracted (signoff: schematic) |
| qcell_tail_margin | >= 0 mV | 42.77 | 13.76 | ss_hot | qcell | every block extracted (signoff: schematic) |
| flow_release | <= 0  | 0 | 0 | tt | flow | routed layout |

### The drawn blocks

Each drawn block has a configuration of its own (signoff/BLOCK.toml, core.toml for lna_core) with
the kit's DRC, LVS, a capacitance-only extraction and one row of the project's own on that block
alone, from a short deck in benches/blocks, at every corner. env_det adds its row under four fixed
mismatch seeds at tt, and lna_core a row on the balance of its matched nets. Every configuration
gave SIGNOFF PASS in the same CI run.

| Block | Size (um) | Matching drawn | Simulated from |
|---|---|---|---|
| lna_core | 96.4 x 192.3 | input pair ABBA with end dummies; Q-cell units common-centroid by group, half of each group mirrored, bus order balanced, dummy ring | merged netlist |
| cap_bank | 171.0 x 186.5 | tp and tn halves mirrored, each switch on the axis between its two MIMs, LSB nearest | merged netlist |
| q_dac | 166.7 x 219.3 | unit sinks in one common-centroid array around the reference, dummies around, each cascode switch beside its sinks | merged netlist |
| input_pad | 124.6 x 149.0 | the two sides mirrored; each 10 pF DC block as two MIMs | Magic's netlist |
| env_det | 59.0 x 177.6 | preamp and comparator pairs ABBA, replica rectifier mirrored beside the main one | merged netlist |
| bias | 76.2 x 52.6 | each mirror one ABBA device | Magic's netlist |
| out_buffer | 46.2 x 43.5 | followers mirrored, each in its own isolbox, sinks mirrored | merged netlist |
| kick | 22.6 x 15.8 | compact | Magic's netlist |

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| bias | input_bias | >= 0.6 and <= 1.2 mA | 0.8735 | 0.6556 | 0.7466 | 1.014 |
| cap_bank | bank_step | <= 9 MHz | 7.878 | 8.749 | 8.756 | 7.007 |
| lna_core | onset_estimate | >= 5 and <= 28 codes | 15.15 | 15.14 | 17.41 | 12.92 |
| lna_core | core_pair_balance | <= 1  | 0.662 |  |  |  |
| env_det | detector_threshold | >= 41 and <= 140 mVpp | 86.28 | 74.66 | 91.57 | 84.13 |
| env_det | detector_threshold_mismatch | >= 41 and <= 140 mVpp | 80.75 to 117.1 (4 samples) |  |  |  |
| input_pad | padding_capacitance | >= 0.9 and <= 1.1  | 1.006 | 1.005 | 1.005 | 1.006 |
| kick | return_ring | <= -20 dB | -28.78 | -30.52 | -28.84 | -27.75 |
| out_buffer | buffer_gain | >= 0.85 V/V | 0.8944 | 0.9047 | 0.8802 | 0.908 |
| q_dac | step_error | <= 0.1 LSB | 0.001934 | 0.001572 | 0.001361 | 0.0005081 |

The layout script of lna_core prints, for each Q-cell group, how many units it drew plain and
mirrored and how many carry tp on the upper bus: 2 and 2 for the base group, 1 and 1 for b1, 2 and 2
for b2, 4 and 4 for b3 and 8 and 8 for b4 (b0 is one unit). The extraction's matched pairs
(make extract):

| Pair | Wiring (fF) | Difference (fF) |
|---|---|---|
| gp / gn | 15.06 / 14.73 | +0.33 |
| sp / sn | 20.45 / 20.58 | -0.13 |
| tp / tn | 227.32 / 228.45 | -1.13 |
| tab / tbb | 43.81 / 43.71 | +0.11 |
| ta0 / tb0 | 21.84 / 21.91 | -0.07 |
| ta1 / tb1 | 52.88 / 53.06 | -0.19 |
| ta2 / tb2 | 97.47 / 97.66 | -0.19 |
| ta3 / tb3 | 160.85 / 160.97 | -0.12 |
| ta4 / tb4 | 203.64 / 203.20 | +0.44 |

### CPU time

| Bench | Runs | CPU seconds |
|---|---|---|
| rf | 4 | 146 |
| main | 4 | 679 |
| test | 12 | 1811 |
| qcell | 4 | 108 |
| model | 4 | 221 |
| search | 4 | 410 |
| logic | 1 | not printed |
| kick_edges | 2 | 210 |
| flow | 1 | 64 |

Each figure is the sum of the cpu_s that the bench printed over its runs, which counts its ngspice
processes and their children; logic prints none. The whole CI took 82.3 CPU minutes, including make
main (its main bench again at tt), the tests, the builds, every block's configuration and the
planted faults.

## Response at tt

The plots below were made by `make plots` (doc/plots.py) at tt (1.2 V, 27 C) with every block
extracted, on commit 4a21e57, after the same trim as the sign-off run's.

![Gain and S11 against frequency](response_tt.png)

The gain is shown at the trimmed codes, at onset - 4 and at QCODE 0. It reaches 23.31 dB at
915 MHz, and S11 stays at or below -20.4 dB over 902 to 928 MHz.

![Noise figure against frequency](noise_tt.png)

The noise figure comes from ngspice's .noise at the trimmed codes, against the 100 ohm source at
290 K, in the same run. It is 4.49 dB at 915 MHz.

![Test mode at onset + 2 and onset - 2](test_mode_tt.png)

This plot is the test bench's two transients, one step of the search each. QCODE is held at
onset - 4 and switched to the code under test 30 ns before the logic loads it. At onset + 2 (QCODE
17) the tank grows from the code switch and the kick, DET rises 561 ns after QSEL changes, and the
run stops 50 ns later with the output at 247 mVpp. At onset - 2 (QCODE 13) the kicking edge of KICK
rings the tank by 6.5 mVpp at the output, the return edge 100 ns later adds almost nothing, the ring
decays and DET stays low. DET's short pulse as the detector starts up after TEST rises is not shown,
because the logic is still in reset then and ignores it.

![Two-tone spectrum on the model](two_tone_tt.png)

The two-tone spectrum is the Verilog-A model's output, fitted to the extracted blocks at tt and
trimmed as above, with tones of -40 dBm at 914 and 916 MHz. The IM3 products at 912 and 918 MHz lie
49 dB below the tones.

![Every drawn block at one scale](layout_blocks.png)

Every drawn block at one scale, from left to right lna_core, cap_bank, q_dac, input_pad, env_det,
bias, out_buffer and kick, plotted from their layouts by `make layout-plot`.

## Production test

The test checks that each die's tank starts to oscillate at the expected Q code. A lossy tank, a
weak Q cell or a dead detector all move or lose that code.

### Set-up

The die is powered at VDD with 50 uA sunk at IREF, and CLK runs at 10 MHz. The inputs carry no
signal and the outputs see their usual load. FCODE is set to the die's centre code from its trim,
or to the typical centre, code 8, when the test runs before the trim.

### Start code

The search starts at the code on QCODE and only steps up, so the start code must lie at least
three codes below the die's onset. With TEST low, QSEL follows QCODE, so a start code already past
onset would set the tank oscillating before the search begins, and that start code would be
reported as the onset. In the whole sign-off run the onset lay between codes 13 and 19 over
the corners and between 15 and 17 over the mismatch samples at tt. A production start code of
8 keeps at least five codes below every onset seen, at the cost of a few steps of test time.

### Search sequence

1. With TEST low, the logic is in reset and QSEL follows QCODE. QCODE is set to the start code.
2. TEST is raised. Its release of the reset is synchronised by two flops, so the logic leaves reset
   on the second rising edge of CLK and loads QCODE as its first code on the third.
3. Each step applies its code for 28 clocks (2.8 us). The logic waits 4 clocks, raises KICK for the
   fifth, and samples DET, through a two-flop synchroniser, on the 24 clock edges from the end of
   the kick to the end of the step. The long watch lets a code just past onset, whose swing grows
   slowly, be caught in its own step.
4. The first step that sees DET ends the search. When no step up to code 31 sees DET, the search
   ends after that step with found at 0.
5. TEST is lowered after the result has been read. The reset is asynchronous, so QSEL returns to
   QCODE at once, and the oscillation dies out because the start code lies below onset.

### Reading the result

DONE rises on the rising edge of CLK that ends the search and stays high until TEST falls. On that
same edge SDO presents the first bit of {found, code[4:0]}, and each following rising edge shifts
the next bit out, MSB first. SDO is low after the sixth bit. Because SDO changes just after each
rising edge, the tester should sample it on the falling edges of CLK. The first falling edge after
DONE rises gives found, and the next five give code[4] down to code[0]. For example, a die that
finds its onset at code 17 sends 1, 1, 0, 0, 0, 1, and one with no onset sends 0, 1, 1, 1, 1, 1.

### Pass window

A die passes when found is 1 and the code lies within the specification's window for the onset,
codes 5 to 28. The search lands within one code of the onset taken from the tank's admittance,
the lowest code at which its real part at resonance is negative. The search bench shows this at
every corner: the test logic, in d_cosim, steps the Verilog-A model fitted to the extracted core
from start code 8, with CLK and TEST through source resistors with 200 ps edges.

| Corner | Onset by AC, extracted blocks | Fractional onset | Code shifted out | DONE after TEST rises |
|---|---|---|---|---|
| tt | 15 | 14.96 | 16 | 24.0 us |
| ss_cold | 15 | 14.74 | 15 | 21.1 us |
| ss_hot | 19 | 18.03 | 19 | 31.6 us |
| ff_cold | 13 | 12.72 | 13 | 15.4 us |

At tt the search reports 16, one code past the onset by AC: code 15 is only 0.04 of a step past the
crossing (fractional onset 14.96), so its swing grows too slowly to reach the detector within its
own step and the next code is reported. That is the one code of model and search error that the
window allows. Over the 8 mismatch samples at tt the onset by AC lay between 15 and 17 (test bench).
A reading of onset - 1 to onset + 1 at the die's corner is the expected one.

### Test time

Each step takes 2.8 us. The load takes up to 3 clocks after TEST rises and the shift-out 6 clocks,
0.9 us together. From start code 8 on a die whose onset is 17, a search that lands within one code
reads out by code 18 at the latest, which is 11 steps, so the test takes at most 30.8 + 0.9 = 31.7
us. A search that ends at the onset code needs 10 steps, 28.9 us at most. The longest search starts
at code 0 and finds no onset, 32 steps, so it takes 89.6 + 0.9 = 90.5 us. These are upper bounds,
because a step that sees DET ends as soon as it does. The search bench's DONE at 24.0 us at tt,
onset 15, fits that bound.

### Dies with a low tank Q

A lossier tank needs more negative conductance to start, so its onset moves up. The onset is the
code at which the Q cell's negative conductance per side, that of the always-on group plus the code
times the step dg, first exceeds the tank's loss G_T, so a rise of G_T by dg moves the onset up by
one code. At tt dg/G_T is about 0.058 in the whole sign-off run, so each code of onset is about
5.8% of the tank's loss. For example, a die at tt that reads 18 instead of 15 has about
17% more tank loss than typical. A die with no onset by code 31 reports found = 0. The reading
compares the tank's loss with the Q cell's own conductance, so a shift of the Q cell's gm moves it
as well, which is why the window is wide across the corners.
