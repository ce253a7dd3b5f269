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
QCODE. FCODE switches the tank's 4-bit MIM bank, whose LSB is a 0.18 pF MIM per side. Each bit adds
less than its MIM, because an off branch keeps part of its capacitance through its switch's
parasitics: a higher code lowers the peak by at most 7.88 MHz (0.86% of 915 MHz) at tt and
8.76 MHz at ss_hot (row bank_step under The drawn blocks, on cap_bank alone in a 3 nH tank with each
step carried to 915 MHz, in the CI run named under Results). QCODE switches the tails of the Q
cell's binary-weighted groups of unit doublets, which add negative conductance to that of an
always-on base group. The onset is the lowest QCODE at which the real part of the tank's
differential admittance at resonance is negative. At and above it the tank oscillates, so the
operating code is always held at least four codes below it.

Both codes are picked per die by the Python trim (lna915.trim), which runs on the die's own AC
response in this order:

1. At QCODE 0, FCODE is set to the code whose peak lies nearest 915 MHz. Two runs seven codes
   apart, at FCODE 4 and 11, give the slope, since 1/f^2 is linear in the bank's capacitance, and
   the neighbours are then tried until the nearest is found.
2. The onset is found by bisection on the sign of the tank's conductance.
3. Among the codes at least four below onset whose 3-dB bandwidth is at most 38 MHz, QCODE is the
   lowest whose rejection at 775 MHz is at least 19 dB, since the widest bandwidth gives the best
   IIP3. When no code reaches 19 dB, it is the one with the most rejection. The rejection of each
   code is read at 775 MHz scaled by its peak's offset from 915 MHz, because the Q code pulls the
   peak up by as much as 9 MHz before FCODE is centred again.
4. FCODE is centred again at that QCODE. Because the tank's loss moves with frequency, the onset
   is found again at the final FCODE and QCODE is lowered if it is then less than four codes below.

Each response must be given to the trim from 700 MHz to 1.14 GHz in 1 MHz steps, as the project's
benches give it (the macro's bench in 2 MHz steps), because the trim reads the rejection of every
run, the slope's two included, at 775 MHz scaled by that run's peak over 915 MHz.

The trim takes at most 30 AC runs. It stops with an error, and prints the runs it made, when no
legal code gives a bandwidth of 45 MHz or less, when FCODE saturates with the peak more than
4.1 MHz from 915 MHz, or when a response does not reach 775 MHz scaled by its peak. With every
block extracted at tt it picks FCODE 7 and QCODE 10, with the onset at QCODE 15 (make plots, commit
e7632bc).

## Power-down

PD high turns every bias of the block off. The bias switches IREF to VSS, so an external reference
that stays on sees a low impedance and the pin stays within the rails, and it pulls vbn and vbin to
VSS. The Q DAC parks its reference mirror at VDD and pulls its sink and cascode biases and every
switch gate to VSS, which turns off the Q cell's tails. The followers' sinks and the detector's tail
hang from vbn, so they are off too, and two small PMOS devices hold OUTP and OUTN at VDD. The test
logic is held in reset as with TEST low, so TEST, CLK and QCODE may keep any level. Off devices that
would see the whole supply alone are stacked with a second switch.

| Corner | Codes (FCODE, QCODE) | Sleep current (uA) | OUTP, OUTN in power-down (V) | Wake-up (us) | Tail overshoot (codes) |
|---|---|---|---|---|---|
| tt | 7, 10 | 0.384 | 1.200 | 1.38 | 0.0000005 |
| ss_cold | 2, 10 | 0.0016 | 1.080 | 2.10 | 0.0000014 |
| ss_hot | 2, 12 | 2.03 | 1.079 | 1.55 | 0.000000001 |
| ff_cold | 12, 8 | 0.125 | 1.320 | 1.16 | 0.000014 |
| ff_hot_low (make crossings) | 7, 0 | 28.0 | 1.074 | | |

The four sign-off corners are the power_down bench of the CI run named under Results, every block
extracted. The ff_hot_low line (ff, 105 C, 1.08 V) is from a working copy merging the same blocks,
and lies outside the rows, which hold at the sign-off corners (at most 1 uA at tt and 10 uA at
every corner).

The sleep current is the IP's own VDD current with PD high, CLK stopped and IREF still driven,
from an operating point that must converge as such (power_down bench). The five largest paths at
tt are the followers' two sinks (208u/1u, about 0.11 uA each), then the Q DAC's bit-4 sinks
(1280u/1u, 0.03 uA each) and one bit-3 sink, all long-channel devices with their gates at VSS.
At ss_hot the same devices lead with 0.74 uA for each follower sink.

Wake-up is timed from PD falling, at the trimmed codes and with no RF drive, until the supply
current and every bias node (vbn, vbin, the input gates, the DAC's vbq, vcas and mirror gate, and
the outputs) stay within 1% of their settled values. The input gates are the slowest, since they
recharge through their 15 kohm bias resistors into the DC block, the padding and Cgs. The Q cell's
summed tail current never exceeds its settled value during wake-up (wake_tail_overshoot, in steps
of one code), so the tank, four codes below onset, cannot start to oscillate on the way.

A system wakes and trims the block in this order:

1. With PD high, IREF may stay on, FCODE and QCODE may already carry the stored trimmed codes,
   TEST is low and CLK may be stopped.
2. PD falls. After 3 us the block is settled and amplifies at its trimmed response.
3. To measure the onset again, CLK runs and TEST rises; the search starts from QCODE. SDO is read
   after DONE, TEST falls, and the stored QCODE is applied again.
4. PD rising during a search ends it at once. The next TEST after PD starts a fresh search from
   QCODE.

## Results

The specification's rows are in README. The tables come from the same whole CI run (.ci/run) in a
fresh clone of commit 0e1ec42 with an empty HOME, on eight cores: exit 0, 1231 s wall and 107.8
CPU minutes.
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
| pd_current_room | <= 1 uA | 0.3839 | 0.3839 | tt | power_down | every block extracted (signoff: schematic) |
| pd_current | <= 10 uA | 0.3839 | 2.028 | ss_hot | power_down | every block extracted (signoff: schematic) |
| wake_time | <= 3 us | 1.382 | 2.096 | ss_cold | power_down | every block extracted (signoff: schematic) |
| wake_tail_overshoot | <= 1 codes | 4.926e-07 | 1.415e-05 | ff_cold | power_down | every block extracted (signoff: schematic) |
| kick_ring | >= 2 and <= 8 mVpp | 6.444 | 6.25 to 6.607 | ss_hot, ff_cold | test | every block extracted (signoff: schematic) |
| kick_return | <= -20 dB | -26.09 | -24.74 | ff_cold | kick_edges | every block extracted (signoff: schematic) |
| kick_edge_ring | >= 2 and <= 8 mVpp | 6.1 | 6.1 to 6.135 | tt, ff_cold | kick_edges | every block extracted (signoff: schematic) |
| model_g3 | >= 0.6 and <= 1.4  | 1.105 | 1.084 to 1.126 | ff_cold, ss_cold | model | model against extracted blocks |
| q_step | <= 0.065  | 0.05752 | 0.06471 | ff_cold | rf | every block extracted (signoff: schematic) |
| q_step_mismatch | <= 0.065  |  | 0.05795 | tt sample 6 | test | every block extracted (signoff: schematic) |
| onset_window | >= 5 and <= 28 codes | 15 | 13 to 19 | ff_cold, ss_hot | rf | every block extracted (signoff: schematic) |
| onset_window_mismatch | >= 5 and <= 28 codes |  | 15 to 17 | tt sample 2, tt sample 7 | test | every block extracted (signoff: schematic) |
| bank_margin | >= 2 codes | 7 | 2 | ss_cold | rf | every block extracted (signoff: schematic) |
| q_cell_rf_flatness | >= -5 and <= 2 % | -3.417 | -4.437 to -2.935 | ss_cold, ss_hot | main | every block extracted (signoff: schematic) |
| ring_q | >= 0.8 and <= 1.2  | 0.9969 | 0.9968 to 0.9974 | ff_cold, ss_hot | main | every block extracted (signoff: schematic) |
| blocker_ringdown | >= 20 dB | 84.78 | 77.87 | ss_hot | main | every block extracted (signoff: schematic) |
| qcell_flatness | <= 5 % | 3.953 | 4.859 | ss_cold | qcell | every block extracted (signoff: schematic) |
| qcell_rise | <= 102 % | 100 | 100 | ss_hot | qcell | every block extracted (signoff: schematic) |
| qcell_tail_change | <= 1 % | 0.6928 | 1.674 | ss_hot | qcell | every block extracted (signoff: schematic) |
| qcell_tail_margin | >= 0 mV | 42.77 | 13.76 | ss_hot | qcell | every block extracted (signoff: schematic) |
| flow_release | <= 0  | 0 | 0 | tt | flow | routed layout |

### The drawn blocks

Each drawn block has a configuration of its own (signoff/BLOCK.toml, core.toml for lna_core) with
the kit's DRC, LVS, a capacitance-only extraction and one row of the project's own on that block
alone, from a short deck in benches/blocks, at every corner. env_det adds its row as mean and three
sigma over 25 fixed mismatch seeds at tt, and lna_core a row on the balance of its matched nets.
Every configuration gave SIGNOFF PASS in the same CI run except env_det.toml, which gave SIGNOFF
OPEN on that mismatch row, listed in signoff/pending.

| Block | Size (um) | Matching drawn | Simulated from |
|---|---|---|---|
| lna_core | 121.0 x 194.3 | input pair ABBA with end dummies; Q-cell units common-centroid by group, half of each group mirrored, bus order balanced, dummy ring | merged netlist |
| cap_bank | 170.2 x 186.1 | tp and tn halves mirrored, each switch on the axis between its two MIMs with an odd number of gates (3, 5, 9, 17), LSB nearest | merged netlist |
| q_dac | 219.6 x 292.0 | unit sinks in one common-centroid array around the reference, which is drawn from the same unit, an abutted dummy finger at both ends of every sink and of the reference, each cascode switch beside its sinks, VSS on six TopMetal1 straps | merged netlist |
| input_pad | 124.6 x 149.0 | the two sides mirrored; each 10 pF DC block as two MIMs | Magic's netlist |
| env_det | 89.9 x 164.6 | preamp pair and loads and comparator pair ABBA, replica rectifier mirrored beside the main one, tracks written out | merged netlist |
| bias | 76.2 x 54.0 | each mirror one ABBA device | Magic's netlist |
| out_buffer | 46.2 x 49.9 | followers mirrored, each in its own isolbox, sinks mirrored, power-down pull-ups in one row | merged netlist |
| kick | 46.2 x 15.8 | the driver, pull-up and MIM on tp mirrored by a tied-off copy on tn | Magic's netlist |

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| bias | input_bias | >= 0.6 and <= 1.2 mA | 1.052 | 0.853 | 1.044 | 0.9732 |
| bias | power_down_leakage | <= 10 nA | 0.2804 |  |  |  |
| bias | power_down_iref | <= 0.1 V | 0.02315 | 0.02777 | 0.03197 | 0.01874 |
| bias | wake_up | <= 3 us | 1.686 | 2.591 | 1.893 | 1.424 |
| cap_bank | bank_step | <= 9 MHz | 7.878 | 8.749 | 8.756 | 7.007 |
| lna_core | onset_estimate | >= 5 and <= 28 codes | 15.15 | 15.15 | 17.43 | 12.92 |
| lna_core | core_pair_balance | <= 1  | 0.662 |  |  |  |
| env_det | detector_threshold | >= 60 and <= 140 mVpp | 108.6 | 92.84 | 104.8 | 109.6 |
| env_det | detector_threshold_mismatch | >= 60 and <= 140 mVpp | 49.4 to 152.4 (mean and 3 sigma of 25 seeds) |  |  |  |
| input_pad | padding_capacitance | >= 0.9 and <= 1.1  | 1.006 | 1.005 | 1.006 | 1.007 |
| kick | return_ring | <= -20 dB | -28.78 | -30.52 | -28.84 | -27.75 |
| out_buffer | buffer_gain | >= 0.85 V/V | 0.8942 | 0.9045 | 0.8799 | 0.9078 |
| q_dac | step_error | <= 0.1 LSB | 0.0005542 | 0.0009724 | 0.00137 | 0.000529 |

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

### DC paths

Every DC path is sized for the largest current it carries at any code and corner, taken from one
operating point of the extracted blocks at QCODE 31 at every corner (ff_cold is the largest: 1.64 mA
in ta4, 4.55 mA a tank side, 1.49 mA a follower). Each layout script prints its high-current paths
with the density over the limit of the SG13G2 process specification (Maximum Current Densities,
11 years at 105 C) and the IR drop from the tech LEF's sheet and cut resistance, and checks that the
block's VSS is one piece on metal alone. `make layout` on this edition gave:

| Block | Worst density | Worst tail drop (mV) | VSS on metal |
|---|---|---|---|
| lna_core | 0.796 | 9.18 (ta4) | one piece |
| q_dac | 0.205 | 5.43 (ta4) | one piece |
| out_buffer | 0.828 | | one piece |
| env_det | 0.975 | | one piece |
| bias | 0.280 | | one piece |
| kick | 0.033 | | one piece |
| cap_bank, input_pad | no DC path | | one piece |
| macro wiring | 0.956 (q_dac's VSS, TopVia2) | 3.53 (tbb) | |

Every density is within the kit's limit. The tail paths are not within their 3 mV budget: the core's
straps inside the Q cell's array stay narrow, because wider ones raised the Q step at ff_cold past its
limit (signoff/pending). The macro's tank paths drop 1.9 mV a side at 5.2 mA.

### The macro

The macro (README, The macro) is signed off by signoff/lna915_macro.toml: DRC, LVS with the logic at
gate level, the LEF check and the bank margin after trim on its merged extraction with the
inductors around it. Its macro_rf bench at each corner, in the CI run of 232254a, on the extracted
macro:

| Corner | Centre code | Bank margin | QCODE | Onset | Gain (dB) | Bandwidth (MHz) | NF (dB) |
|---|---|---|---|---|---|---|---|
| tt | 6 | 6 | 10 | 15 | 23.94 | 30.88 | 4.28 |
| ss_cold | 1 | 1 | 10 | 15 | 23.60 | 29.35 | 3.97 |
| ss_hot | 1 | 1 | 12 | 18 | 23.56 | 27.59 | 5.63 |
| ff_cold | 12 | 3 | 8 | 13 | 23.53 | 34.74 | 3.35 |

The row asks for two codes, so it is missed at the slow corners (signoff/pending). The macro's tank
tracks add about one code of capacitance, and the whole circuit on the leaf blocks, without them,
already sits two codes from the top of the bank at ff_cold. `make extract` prints the balance of the
macro's matched pairs against 1% or 0.5 fF: tp/tn at bank codes 0 and 15 are within it (0.36 and
0.32 of the tolerance), while gp/gn, sp/sn, outp/outn and five tail pairs are not (listed).

### CPU time

| Bench | Runs | CPU seconds |
|---|---|---|
| rf | 4 | 152 |
| main | 4 | 924 |
| test | 12 | 2305 |
| qcell | 4 | 130 |
| model | 4 | 219 |
| search | 4 | 536 |
| logic | 1 | not printed |
| power_down | 4 | 142 |
| kick_edges | 2 | 264 |
| flow | 1 | 68 |

Each figure is the sum of the cpu_s that the bench printed over its runs, which counts its ngspice
processes and their children; logic prints none. The whole CI of 29c14a3 took 125.3 CPU minutes (and 89.8 on d13ed88, the same benches but for the test bench's longer run in one sample), including make
main (its main bench again at tt), the tests, the builds, every block's configuration (env_det's 25
mismatch seeds among them) and the planted faults. That is over the 100 CPU minutes set for it
(signoff/pending). The same benches cost less alone: test 132 and main 162 CPU seconds at tt on a
working copy, against about 180 and 200 a run on average here. The onset-2 run of the test bench now
ends once its ring has died away, and ngspice skips its first plain operating-point try (noopiter),
about 4% on the rf bench at tt.

## Response at tt

The plots below were made by `make plots` (doc/plots.py) at tt (1.2 V, 27 C) with every block
extracted, on commit e7632bc, after the same trim as the sign-off run's.

![Gain and S11 against frequency](response_tt.png)

The gain is shown at the trimmed codes, at onset - 4 and at QCODE 0. It reaches 23.91 dB at
915 MHz, and S11 stays at or below -19.1 dB over 902 to 928 MHz.

![Noise figure against frequency](noise_tt.png)

The noise figure comes from ngspice's .noise at the trimmed codes, against the 100 ohm source at
290 K, in the same run. It is 4.06 dB at 915 MHz.

The rf bench splits F - 1 at 915 MHz into the contributions of four groups of devices, which add up
to it. The tank and the Q cell are the largest part, and the lever on them is the input stage's
transconductance, since their noise is referred to the input through it. The earlier design is
commit 0c13983's, run with the group print on a working copy at c0c556f (same circuit). Its source
resistors made their noise at 317 K instead of 290 K, which added 0.093 to its F and is left out of
its groups below. The present figures are the rf bench of the CI run named under Results.

| Corner | Design | Noise figure (dB) | Input network (Lg, Ls, gate resistors) | Input pair and cascode | Tank and Q cell | Buffer and the rest |
|---|---|---|---|---|---|---|
| tt | earlier | 4.49 (4.34 at 290 K) | 0.381 | 0.281 | 1.027 | 0.030 |
| tt | present | 4.06 | 0.394 | 0.249 | 0.875 | 0.027 |
| ss_hot | earlier | 6.05 (5.95 at 290 K) | 0.478 | 0.506 | 1.885 | 0.070 |
| ss_hot | present | 5.25 | 0.494 | 0.408 | 1.411 | 0.038 |

The input pair now runs 0.85 to 1.05 mA over the corners (bias row), where it ran 0.66 to 1.01 mA,
because the bias holds its transconductance rather than a current that followed the supply. The
input network's share rose a little, since the gate resistors went from 30 to 15 kohm to let the
gates settle within the wake-up time.

![Test mode at onset + 2 and onset - 2](test_mode_tt.png)

This plot is the test bench's two transients, one step of the search each. QCODE is held at
onset - 4 and switched to the code under test 30 ns before the logic loads it. At onset + 2 (QCODE
17) the tank grows from the code switch and the kick, DET rises 612 ns after QSEL changes, and the
run stops 50 ns later with the output at 299 mVpp. At onset - 2 (QCODE 13) the kicking edge of KICK
rings the tank by 6.4 mVpp at the output, the return edge 100 ns later adds almost nothing, the ring
decays and DET stays low, and the run ends 300 ns after the kick once the ring has died away. DET's short pulse as the detector starts up after TEST rises is not shown,
because the logic is still in reset then and ignores it.

![Two-tone spectrum on the model](two_tone_tt.png)

The two-tone spectrum is the Verilog-A model's output, fitted to the extracted blocks at tt and
trimmed as above, with tones of -40 dBm at 914 and 916 MHz. The IM3 products at 912 and 918 MHz lie
48 to 49 dB below the tones.

![Every drawn block at one scale](layout_blocks.png)

Every drawn block at one scale, from left to right lna_core, cap_bank, q_dac, input_pad, env_det,
bias, out_buffer and kick, plotted from their layouts by `make layout-plot`.

## Production test

The test checks that each die's tank starts to oscillate at the expected Q code. A lossy tank, a
weak Q cell or a dead detector all move or lose that code.

### Set-up

The die is tested at room temperature, at which the pass window below was set. It is powered at
VDD with 50 uA sunk at IREF, and CLK runs at 10 MHz. The inputs carry no signal and the outputs see
their usual load. FCODE is set to the die's centre code from its trim, or to the typical centre,
code 8, when the test runs before the trim.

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

A die passes when found is 1 and the code lies within 5 to 19. The upper edge comes from a sweep of
the tank coils' Q with the trim and the rf and main rows at tt, ss_hot and ff_cold (`make screen`,
outside CI, on the extracted blocks of the CI build of 0e1ec42). The last Q that meets every row at
every corner is 6.625 and the first that misses one is 6.562 (one code of bank margin at ss_hot),
where the onset by AC at tt is 20, so a reading of 20 or more fails the die. No point of the sweep
escapes the window, and dies between Q 6.56 and 6.75 that meet every row are overkill.

| Tank Q | First row missed | Reported at tt | Verdict |
|---|---|---|---|
| 8 | none | 17 | pass |
| 7 | none | 19 | pass |
| 6.75 | none | 20 | overkill |
| 6.625 | none | 20 | overkill |
| 6.562 | bank_margin at ss_hot | 21 | caught |
| 6.5 | bank_margin at ss_hot | 21 | caught |
| 6 | bank_margin at ss_hot | 23 | caught |
| 5.5 | bank_margin at ss_hot | 24 | caught |
| 5 | onset_window at ss_hot | 27 | caught |
| 4.5 | onset_window at tt | 30 | caught |
| 4 | trim at tt (no onset) | found = 0 | caught |

The production screen notes give each corner's codes and the runs' CPU time. The search lands within one code of the onset taken from the tank's admittance,
the lowest code at which its real part at resonance is negative. The search bench shows this at
every corner: the test logic, in d_cosim, steps the Verilog-A model fitted to the extracted core
from start code 8, with CLK and TEST through source resistors with 200 ps edges.

| Corner | Onset by AC, extracted blocks | Fractional onset | Code shifted out | DONE after TEST rises |
|---|---|---|---|---|
| tt | 15 | 14.98 | 17 | 26.25 us |
| ss_cold | 15 | 14.77 | 17 | 26.25 us |
| ss_hot | 19 | 18.06 | 19 | 31.95 us |
| ff_cold | 13 | 12.73 | 13 | 16.65 us |

At tt and ss_cold the search reports two codes past the onset by AC, one more than the
specification allows (signoff/pending). The onset by AC is taken in normal mode, where the
detector is off, but in TEST the detector's input pair loads each tank side with about 78 uS, about
0.18 of a code. At the 15-to-16 carry the Q cell adds only 0.023 mS, so in TEST codes 15 and 16 both
lie below onset: on the transistors at tt they die out after the kick with time constants of 0.30
and 0.45 us, and code 17 grows and is reported. The model carries the detector's TEST load,
measured on the detector at each corner, so the search bench shows this as the transistors do. Over
the 8 mismatch samples at tt the onset by AC lay between 15 and 17 (test bench). Until the tank sees
the same load in both modes, or the carry gives a full step, a reading of onset - 1 to onset + 2 at
the die's corner is the expected one.

### Test time

Each step takes 2.8 us. The load takes up to 3 clocks after TEST rises and the shift-out 6 clocks,
0.9 us together. From start code 8 on a die whose onset is 17, a search that lands within one code
reads out by code 18 at the latest, which is 11 steps, so the test takes at most 30.8 + 0.9 = 31.7
us. A search that ends at the onset code needs 10 steps, 28.9 us at most. The longest search starts
at code 0 and finds no onset, 32 steps, so it takes 89.6 + 0.9 = 90.5 us. These are upper bounds,
because a step that sees DET ends as soon as it does. The search bench's DONE at 26.25 us at tt,
onset 15 read as 17, fits that bound.

### Dies with a low tank Q

A lossier tank needs more negative conductance to start, so its onset moves up. The onset is the
code at which the Q cell's negative conductance per side, that of the always-on group plus the code
times the step dg, first exceeds the tank's loss G_T, so a rise of G_T by dg moves the onset up by
one code. At tt dg/G_T is about 0.058 in the whole sign-off run, so each code of onset is about
5.8% of the tank's loss. For example, a die at tt that reads 18 instead of 15 has about
17% more tank loss than typical. A die with no onset by code 31 reports found = 0. The reading
compares the tank's loss with the Q cell's own conductance, so a shift of the Q cell's gm moves it
as well, which is why the window is wide across the corners.

### Trim drift and field re-trim

A die is trimmed once at 27 C. With its FCODE and QCODE held, one trim keeps the specification's
four codes of margin and every row from -25 to 105 C, for trims at ss, tt and ff at 1.08 and 1.32 V
(`make screen`, same build as above). The margin stays at four codes or more over the whole range
from -40 C, because the onset moves up with temperature. The cold edge is set by the Q cell's
flatness at RF (q_cell_rf_flatness), missed below -25 C by the tt trim at 1.08 V and at -40 C by the
ss trim at 1.08 V. At 105 C the model's IIP3 is -10.9 to -17.8 dBm and at -40 C -16.7 to -19.6 dBm.

Outside that range the system re-trims with the test mode:

QCODE = reported onset - (factory reported onset - factory QCODE) - 1

clipped to codes 0 to 31, where the factory's reported onset and QCODE are stored for the die at its
trim. The rule keeps the distance that the factory trim chose on that die, and one code more for the
search's error. For example, a die trimmed at code 10 that read 17 at the factory and reads 20 in
the field is set to code 12. The rule is `field_qcode` in lna915/trim.py.
