# Production screen and trim drift

The tester reads each die's onset code in TEST at room temperature and passes the die when the code
lies inside a window. A lossy tank moves the onset up, because the Q cell then needs more codes to
cancel the loss, so the window's upper edge is what catches a bad coil. This note sets that edge
from a sweep of the tank coils' Q, shows how far one factory trim holds over temperature, and gives
the rule by which a system re-trims in the field.

## How the figures were made

Every figure here comes from `make screen` (`python3 -m lna915.screen all --jobs 3`), outside CI,
with the screen's code of this edition on the extracted blocks of the CI build of 0e1ec42. The blocks redrawn since then were not simulated here. Each point is a bench process of its own, at one corner, with mismatch seed 1 and
no mismatch samples. Every analog block is simulated from its extraction, capacitance only, as in
the sign-off runs: the netlists under build/extracted were copied from the build of the last CI run
and were not made again here (lna_core, cap_bank, q_dac, out_buffer and env_det merged, input_pad,
kick and bias from Magic). The inductors are the lumped models of spice/inductors.spice, and the
search runs test_ctrl in d_cosim on the Verilog-A model. The runs and their logs are kept under
build/screen, one folder a run, and the script reads a finished run back instead of running it
again when its command, corner and netlist are unchanged.

The tank coils' Q is the inductors' parameter q_tank, which scales the series R of both tank coils
from 2.16 ohm at Q 8 (R = 2.16 x 8 / q_tank). Its default is 8, which gives the same netlist as
before. The gate and source coils keep Q 10.

## Escapes over the tank's Q

At each Q the rf and main benches run unchanged at tt, ss_hot and ff_cold, each with its own trim,
and every binding row of those benches is judged with the sign-off limits. The stretch rows are
printed by the benches but do not decide a miss. The search bench then runs at tt: it trims and
fits the model to that tank at tt and runs the logic's whole search on it from start code 8, which
is what a tester at room temperature reads. A die that misses any row at any corner and still
reads inside the window is an escape. One that meets every row and reads outside is overkill.

| Tank Q | tt | ss_hot | ff_cold | Onset by AC at tt | Reported at tt | Screen | Outcome |
|---|---|---|---|---|---|---|---|
| 8 | met (Q10, onset 15) | met (Q12, onset 19) | met (Q8, onset 13) | 15 | 17 | inside | pass |
| 7 | met (Q13, onset 19) | met (Q14, onset 21) | met (Q11, onset 15) | 19 | 19 | inside | pass |
| 6.75 | met (Q13, onset 20) | met (Q15, onset 22) | met (Q11, onset 17) | 20 | 20 | outside | overkill |
| 6.625 | met (Q13, onset 20) | met (Q15, onset 23) | met (Q12, onset 17) | 20 | 20 | outside | overkill |
| 6.562 | met (Q14, onset 20) | bank_margin (1 < 2) | met (Q12, onset 17) | 20 | 21 | outside | caught |
| 6.5 | met (Q14, onset 21) | bank_margin (1 < 2) | met (Q12, onset 18) | 21 | 21 | outside | caught |
| 6 | met (Q15, onset 22) | bank_margin (1 < 2) | met (Q14, onset 19) | 22 | 23 | outside | caught |
| 5.5 | met (Q18, onset 24) | bank_margin (1 < 2) | met (Q15, onset 21) | 24 | 24 | outside | caught |
| 5 | met (Q21, onset 27) | onset_window (30 > 28) | met (Q18, onset 23) | 27 | 27 | outside | caught |
| 4.5 | onset_window (30 > 28) | trim (FCODE saturates at 0 with the peak at 910.29 MHz, -4.71 MHz from 915.00 MHz) | met (Q21, onset 26) | 30 | 30 | outside | caught |
| 4 | trim (no onset up to QCODE 31 at FCODE 4 (G = 0.000256 S there)) | trim (FCODE saturates at 0 with the peak at 906.73 MHz, -8.27 MHz from 915.00 MHz) | onset_window (29 > 28) | none | found = 0 | outside | caught |

Each corner column gives the trimmed Q code and the onset by AC when every row is met, or the first
row missed, in the order of the configuration. The onset is the lowest code whose tank conductance
is negative in normal mode, and the reported code is what the search shifted out.

The first row to go is not the onset window but the bank margin at ss_hot. A coil with series R
looks like a larger inductance at resonance, and the higher Q code turns on more Q-cell units with
their capacitance, so the slow corner, whose centre code is already 2 at Q 8, needs less of the bank
and falls to code 1 at Q 6.5. At Q 4.5 and 4 the bank saturates at code 0 with the peak 4.7 and
8.3 MHz below 915 MHz, so the trim fails there. The onset window of 5 to 28 at ss_hot holds down to
Q 5.5 (onset 27) and is missed at Q 5 (onset 30). At Q 4 the tt tank has a positive conductance at
code 31, so the trim, the model fit and the search cannot run. A tank that never oscillates makes
the test shift out found = 0, which fails the die, and the table gives that point as found = 0
from the AC run alone.

## Pass window

A die passes when found is 1 and the code it shifts out lies within 5 to 19. Every point of
the sweep above has that verdict, and none is an escape. The last Q that meets every row is 6.625 and
the first that misses one is 6.562, where ss_hot keeps only one code of bank margin. There the onset
by AC at tt is 20, and the search may report it one code high. A die that reads 20 or more is
therefore failed, and the upper edge is 19. The price is overkill between Q 6.56 and 6.75, where a
die meets every row and still reads 20. A die at Q 8 reads 17 at tt, and over the 8 mismatch
samples of the sign-off run its onset by AC lay between 15 and 17, so a good die can read up to 19
with the search's two codes of error at tt. The lower edge stays at the specification's code 5.

## Trim drift

A die is trimmed once at 27 C. Here it is trimmed at ss, tt and ff, each at 1.08 and 1.32 V, with
the slow and fast res, cap and hbt corners paired with the process as in the sign-off corners
(wcs with ss, bcs with ff, typ with tt). The codes are then held while the temperature moves, and
at each temperature the rf bench and the model's IIP3 run at the held codes. The rf bench finds the
onset again at that temperature, so the margin is that onset less the held QCODE. The model is
fitted at that point, at the held codes, and its two-tone is read as the model bench reads it. The
main bench runs at -40 and 105 C, and at any point between where the point outside missed a row of
the main bench. Where a point did not run the main bench, its rows are judged on the rf bench and
the model alone. Each edge of the range is refined until the two neighbouring points lie within
5 C.

| Trim | Temperature (C) | Onset | Margin (codes) | Gain at 915 MHz (dB) | Bandwidth (MHz) | Rejection at 775 MHz (dB) | Noise figure (dB) | IIP3, model (dBm) | Rows |
|---|---|---|---|---|---|---|---|---|---|
| ss_1.08v F2 Q11 | -40 | 15 | 4 | 25.69 | 24.56 | 21.10 | 3.71 | -19.61 | q_cell_rf_flatness |
| ss_1.08v F2 Q11 | -35 | 15 | 4 | 25.59 | 24.84 | 21.00 | 3.76 | -19.44 | met |
| ss_1.08v F2 Q11 | -30 | 15 | 4 | 25.49 | 25.12 | 20.90 | 3.81 | -19.29 | met |
| ss_1.08v F2 Q11 | -20 | 17 | 6 | 25.28 | 25.72 | 20.69 | 3.91 | -18.89 | met |
| ss_1.08v F2 Q11 | 0 | 17 | 6 | 24.82 | 27.02 | 20.27 | 4.11 | -18.08 | met |
| ss_1.08v F2 Q11 | 27 | 17 | 6 | 24.13 | 28.92 | 19.67 | 4.39 | -16.88 | met |
| ss_1.08v F2 Q11 | 60 | 18 | 7 | 23.24 | 31.38 | 18.96 | 4.74 | -15.24 | met |
| ss_1.08v F2 Q11 | 85 | 18 | 7 | 22.57 | 33.28 | 18.44 | 5.00 | -13.93 | met |
| ss_1.08v F2 Q11 | 105 | 19 | 8 | 22.04 | 34.79 | 18.05 | 5.22 | -12.95 | met |
| ss_1.32v F2 Q10 | -40 | 15 | 5 | 24.51 | 28.52 | 19.82 | 3.70 | -16.72 | met |
| ss_1.32v F2 Q10 | 0 | 15 | 5 | 23.84 | 31.05 | 19.08 | 4.06 | -15.56 | met |
| ss_1.32v F2 Q10 | 27 | 17 | 7 | 23.28 | 32.98 | 18.55 | 4.30 | -14.44 | met |
| ss_1.32v F2 Q10 | 60 | 17 | 7 | 22.54 | 35.44 | 17.91 | 4.61 | -12.95 | met |
| ss_1.32v F2 Q10 | 85 | 18 | 8 | 21.97 | 37.32 | 17.45 | 4.86 | -11.79 | met |
| ss_1.32v F2 Q10 | 105 | 18 | 8 | 21.51 | 38.79 | 17.11 | 5.06 | -10.92 | met |
| tt_1.08v F6 Q10 | -40 | 15 | 5 | 25.10 | 27.09 | 21.14 | 3.45 | -19.28 | q_cell_rf_flatness |
| tt_1.08v F6 Q10 | -30 | 15 | 5 | 24.95 | 27.66 | 20.95 | 3.55 | -18.96 | q_cell_rf_flatness |
| tt_1.08v F6 Q10 | -25 | 15 | 5 | 24.87 | 27.96 | 20.86 | 3.60 | -18.77 | met |
| tt_1.08v F6 Q10 | -20 | 15 | 5 | 24.78 | 28.27 | 20.76 | 3.64 | -18.60 | met |
| tt_1.08v F6 Q10 | 0 | 15 | 5 | 24.42 | 29.58 | 20.37 | 3.83 | -17.83 | met |
| tt_1.08v F6 Q10 | 27 | 15 | 5 | 23.87 | 31.46 | 19.83 | 4.09 | -16.66 | met |
| tt_1.08v F6 Q10 | 60 | 17 | 7 | 23.16 | 33.84 | 19.20 | 4.40 | -15.29 | met |
| tt_1.08v F6 Q10 | 85 | 17 | 7 | 22.62 | 35.59 | 18.76 | 4.65 | -14.49 | met |
| tt_1.08v F6 Q10 | 105 | 18 | 8 | 22.21 | 36.87 | 18.45 | 4.85 | -14.16 | met |
| tt_1.32v F7 Q10 | -40 | 14 | 4 | 25.61 | 26.06 | 21.09 | 3.49 | -19.05 | met |
| tt_1.32v F7 Q10 | 0 | 15 | 5 | 24.84 | 28.79 | 20.20 | 3.83 | -17.53 | met |
| tt_1.32v F7 Q10 | 27 | 15 | 5 | 24.25 | 30.81 | 19.60 | 4.06 | -16.33 | met |
| tt_1.32v F7 Q10 | 60 | 17 | 7 | 23.50 | 33.30 | 18.91 | 4.35 | -14.91 | met |
| tt_1.32v F7 Q10 | 85 | 17 | 7 | 22.94 | 35.10 | 18.45 | 4.57 | -14.14 | met |
| tt_1.32v F7 Q10 | 105 | 18 | 8 | 22.52 | 36.41 | 18.13 | 4.76 | -13.95 | met |
| ff_1.08v F12 Q9 | -40 | 14 | 5 | 25.13 | 29.68 | 20.72 | 3.24 | -18.83 | met |
| ff_1.08v F12 Q9 | 0 | 14 | 5 | 24.44 | 32.18 | 20.01 | 3.60 | -17.58 | met |
| ff_1.08v F12 Q9 | 27 | 14 | 5 | 23.91 | 34.03 | 19.53 | 3.85 | -16.65 | met |
| ff_1.08v F12 Q9 | 60 | 15 | 6 | 23.26 | 36.20 | 18.99 | 4.16 | -15.92 | met |
| ff_1.08v F12 Q9 | 85 | 15 | 6 | 22.81 | 37.59 | 18.67 | 4.40 | -16.06 | met |
| ff_1.08v F12 Q9 | 105 | 16 | 7 | 22.52 | 38.37 | 18.49 | 4.59 | -16.68 | met |
| ff_1.32v F12 Q9 | -40 | 13 | 4 | 25.87 | 27.22 | 21.51 | 3.28 | -19.25 | met |
| ff_1.32v F12 Q9 | 0 | 14 | 5 | 25.15 | 29.99 | 20.64 | 3.61 | -17.93 | met |
| ff_1.32v F12 Q9 | 27 | 14 | 5 | 24.61 | 31.98 | 20.07 | 3.83 | -17.05 | met |
| ff_1.32v F12 Q9 | 60 | 15 | 6 | 23.96 | 34.27 | 19.46 | 4.11 | -16.52 | met |
| ff_1.32v F12 Q9 | 85 | 15 | 6 | 23.53 | 35.68 | 19.11 | 4.34 | -16.93 | met |
| ff_1.32v F12 Q9 | 105 | 15 | 6 | 23.26 | 36.43 | 18.92 | 4.52 | -17.76 | met |

One trim at 27 C keeps four codes of margin and every row from -25 to 105 C at all six trims,
and from -40 C at four of them. The margin never falls below four codes, because the onset moves up
with temperature (15 at -40 C to 18 or 19 at 105 C at the slow and typical trims). What sets the
cold edge is the Q cell's flatness at RF (q_cell_rf_flatness), which is missed at -40 and -30 C
for the tt trim at 1.08 V and at -40 C for the ss trim at 1.08 V. A system that runs below -25 C
re-trims there with the rule below.

## Field re-trim

When the temperature has moved past the range above, the system runs the test again and sets a
new QCODE from the onset it reads:

QCODE = reported onset - (factory reported onset - factory QCODE) - 1

clipped to codes 0 to 31. The factory reported onset and QCODE are the two codes stored for that
die at its trim. The rule keeps the distance that the factory trim chose on that die, and one code
more, because the search may report onset+1 at either test. A die trimmed at code 10 that read 17
at the factory and reads 20 in the field gets QCODE 12. Subtracting four from the reported onset
instead would leave three codes where the field reading is high, and it would push a die whose
factory trim chose a wider bandwidth (tt at code 10 of onset 15) to a much narrower one with less
IIP3. The rule is `field_qcode` in lna915/trim.py, with its tests in tests/test_trim.py.

## CPU time

| Run | Runs | Runs that printed cpu_s | CPU seconds, total | CPU seconds, mean | At tt, Q 8 |
|---|---|---|---|---|---|
| held iip3 | 42 | 42 | 1643 | 39 | n/a |
| held main | 18 | 18 | 3436 | 191 | n/a |
| held rf | 42 | 42 | 762 | 18 | n/a |
| lna915.bench main | 33 | 30 | 6408 | 214 | 257 |
| lna915.bench rf | 39 | 36 | 1334 | 37 | 46 |
| lna915.search | 11 | 10 | 1727 | 173 | 136 |

Each figure is the sum of the cpu_s that the runs printed. A run that failed early (a trim that
found no onset or a saturated bank) printed none. "bench rf" is a trim and the rf bench, "screen
held" runs the rf or main bench or the model's two-tone at held codes, and "search" fits the model
and runs the logic's search.
