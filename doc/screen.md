# Production screen and trim drift

The tester reads each die's onset code in TEST at room temperature and passes the die when the code
lies inside a window. A lossy tank moves the onset up, because the Q cell then needs more codes to
cancel the loss, so the window's upper edge is what catches a bad coil. This note sets that edge
from a sweep of the tank coils' Q, shows how far one factory trim holds over temperature, and gives
the rule by which a system re-trims in the field.

## How the figures were made

Every figure here comes from `make screen` (`python3 -m lna915.screen all --jobs 3`), outside CI,
on commit COMMIT. Each point is a bench process of its own, at one corner, with mismatch seed 1 and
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

ESCAPE_TABLE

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

WINDOW_TEXT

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

DRIFT_TABLE

DRIFT_TEXT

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

CPU_TABLE

Each figure is the sum of the cpu_s that the runs printed. A run that failed early (a trim that
found no onset or a saturated bank) printed none. "bench rf" is a trim and the rf bench, "screen
held" runs the rf or main bench or the model's two-tone at held codes, and "search" fits the model
and runs the logic's search.
