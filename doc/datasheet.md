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
| OUTP, OUTN | output | RF output, source followers, for 0.5 pF per side |
| IREF | input | 50 uA reference current, sunk by the block |
| CLK | input | test logic clock, 10 MHz |
| FCODE[3:0] | input | centre-frequency code, static |
| QCODE[4:0] | input | Q code in normal mode, start code of the search in TEST |
| TEST | input | oscillation test mode, low holds the logic in reset |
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
3. Among the codes at least four below onset, QCODE is the one whose 3-dB bandwidth lies in 30 to
   38 MHz with the best margin on gain at 915 MHz and over 904 to 926 MHz, or the nearest to that
   window when none lies in it.
4. FCODE is centred again at that QCODE. Because the tank's loss moves with frequency, the onset
   is found again at the final FCODE and QCODE is lowered if it is then less than four codes below.

The trim takes at most 30 AC runs. It stops with an error, and prints the runs it made, when no
legal code gives a bandwidth of 45 MHz or less, or when FCODE saturates with the peak more than
4.1 MHz from 915 MHz. On the extracted core at tt it picks FCODE 8 and QCODE 10, with the onset at
QCODE 17 (make plots).

## Results

The figures below are from the whole sign-off run (`signoff run signoff/lna.toml`) in CI, in a
fresh clone of commit fe3d5f5. A second whole run, on commit 8c4962a, gave the same table. The drawn core is simulated from its extraction, capacitance only,
with its parallel fingers merged (make extract), and the other blocks from their schematics with
junction areas and estimated wire loads, which the From column calls "extracted core". The model
rows come from the Verilog-A model fitted at each corner to the same netlist, and onset_search from
the test logic's whole search on that model. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C). Worst is the worst corner, or the worst
of 8 mismatch samples at tt for the _mismatch rows. The stretch rows gate nothing, and the rows from
kick_ring down are the project's own. qcell_tail_change is missed at ss_hot, the one row not met.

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

The IIP3 of the transistors themselves, from a two-tone transient after trim (make iip3, extracted
core, outside CI), is -15.4 dBm at tt and -16.7 dBm at ff_cold, against -15.0 and -16.2 dBm on the
model in the same run as the table.

## Response at tt

The plots below were made by `make plots` (doc/plots.py) on the extracted core at tt (1.2 V,
27 C), after the same trim as the table's. Their figures agree with the typical column above.

![Gain and S11 against frequency](response_tt.png)

The gain is shown at the trimmed codes, at onset - 4 (QCODE 13) and at QCODE 0. It reaches
22.95 dB at 915 MHz, and S11 stays at or below -20.3 dB over 902 to 928 MHz, from the `make plots`
run on the extracted core.

![Noise figure against frequency](noise_tt.png)

The noise figure comes from ngspice's .noise at the trimmed codes, against the 100 ohm source at
290 K, in the same run on the extracted core. It is 4.47 dB at 915 MHz.

![Test mode at onset + 2 and onset - 2](test_mode_tt.png)

This plot is the test bench's two transients, run by `make plots` on the extracted core at tt, and
shows one step of the search each. QCODE is held at onset - 4 and switched to the code under test 30
ns before the logic loads it. At onset + 2 (QCODE 19) the change of code is enough to start the
tank, so DET rises 307 ns after QSEL changes, before the kick, and the output reaches 1126 mVpp. At
onset - 2 (QCODE 15) the first edge of KICK rings the tank by 6.6 mVpp and the second adds a little.
The ring decays, the swing stays at 7.4 mVpp or less and DET stays low. DET's short pulse as the
detector starts up after TEST rises is not shown, because the logic is still in reset then and
ignores it.

![Two-tone spectrum on the model](two_tone_tt.png)

The two-tone spectrum is the Verilog-A model's output, fitted to the extracted core at tt and
trimmed as above, with tones of -40 dBm at 914 and 916 MHz (`make plots`). The IM3 products at 912
and 918 MHz lie 50 dB below the tones.

![Layout of the drawn core](lna_core_layout.png)

The drawn core (the input pairs, their cascodes and the Q cell's doublet array) is plotted from its
layout by `make layout-plot`.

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
reported as the onset. In the whole sign-off run the onset lay between codes 13 and 19 over the
corners and between 15 and 17 over the mismatch samples at tt. A production start code of 8 keeps
at least five codes below every onset seen, at the cost of a few steps of test time.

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

| Corner | Onset by AC, extracted core | Fractional onset | Code shifted out | DONE after TEST rises |
|---|---|---|---|---|
| tt (1.2 V, 27 C) | 17 | 16.04 | 17 | 26.2 us |
| ss_cold (1.08 V, -40 C) | 15 | 14.95 | 16 | 24.7 us |
| ss_hot (1.08 V, 105 C) | 19 | 18.12 | 19 | 32.0 us |
| ff_cold (1.32 V, -40 C) | 13 | 12.80 | 13 | 15.7 us |

At ss_cold, code 15 is only 0.05 of a step past the crossing, so its swing grows too slowly to reach
the detector within its own step and the next code is reported. That is the one code of model and
search error that the window allows. Over the 8 mismatch samples at tt the onset by AC lay between
15 and 17 (test bench). A reading of onset - 1 to onset + 1 at the die's corner is the expected one.

### Test time

Each step takes 2.8 us. The load takes up to 3 clocks after TEST rises and the shift-out 6 clocks,
0.9 us together. From start code 8 on a die whose onset is 17, a search that lands within one code
reads out by code 18 at the latest, which is 11 steps, so the test takes at most 30.8 + 0.9 = 31.7
us. A search that ends at the onset code needs 10 steps, 28.9 us at most. The search bench's DONE at
26.2 us at tt, onset 17, fits that bound. The longest search starts
at code 0 and finds no onset, 32 steps, so it takes 89.6 + 0.9 = 90.5 us. These are upper bounds,
because a step that sees DET ends as soon as it does.

### Dies with a low tank Q

A lossier tank needs more negative conductance to start, so its onset moves up. The onset is the
code at which the Q cell's negative conductance per side, that of the always-on group plus the code
times the step dg, first exceeds the tank's loss G_T, so a rise of G_T by dg moves the onset up by
one code. At tt dg/G_T is about 0.056 (0.0559 in the whole sign-off run), so each code of onset is
about 5.6% of the tank's loss. For example, a die at tt that reads 20 instead of 17 has about 17%
more tank loss than typical, so the Q of its tank, with the tank's loading, is about 15% low. A die
with no onset by code 31 reports found = 0. The reading compares the tank's loss with the Q cell's
own conductance, so a shift of the Q cell's gm moves it as well, which is why the window is wide
across the corners.
