# Block benches and crossings

Every block has its own short ngspice testbench in benches/blocks. Each is a plain deck that
includes header.spice for its corner and its block's netlist, and prints its figures as
"name = value". lna915/blocks.py writes the header from PDK_ROOT and the corner, copies the deck and
netlist into a run folder of its own (build/blocks/BLOCK/CORNER), runs `ngspice -b` there with the
kit's OSDI models, and judges the figures. At most two simulations run at a time. The Q cell's DC
bench runs through its own module (`python3 -m lna915.qcell`) on a header and netlist written the
same way.

Each table names the run that made it and whether its netlists were schematics or extractions.

| Target | What it runs |
|---|---|
| `make block-env_det` (also kick, out_buffer, test_ctrl, qcell) | one bench at CORNER, tt unless given, e.g. `CORNER="ss_hot ff_cold"` |
| `make blocks` | every block bench at CORNER |
| `make crossings` | every block bench at the four crossings below, table in build/blocks/crossings.txt |
| `make detector-mismatch` | env_det with the kit's mismatch models at ss_hot and ff_cold, seeds 1 to 9, table in build/blocks/detector-mismatch.txt |

None of these runs in CI. test_ctrl needs build/test_ctrl.so, which `make cosim` builds.

## Limits

Tank swings are carried to the output through the buffer gain measured at the same corner, so the
env_det and kick benches always run with out_buffer. The Q cell is judged on the project's own rows
for its bench (qcell_flatness, qcell_rise, qcell_tail_change, qcell_tail_margin).

| Block | Figure | Limit | Where it comes from |
|---|---|---|---|
| out_buffer | gain_diff | at least 0.85 | Blocks table, into 0.5 pF at 915 MHz |
| env_det | threshold_out_mvpp | 35 to 140 mVpp | Test mode |
| env_det | idle_high, asserted_20mvpp | 0 | DET low with no signal and at 20 mVpp for 1 us (Test mode, two codes below onset) |
| env_det | det_off_low | 1 | DET low with TEST low (detector off in normal mode) |
| kick | ring_rise_out_mvpp | 2 to 8 mVpp | Test mode, ring in the 50 ns after the kicking edge |
| kick | return_ratio_db | at most -20 dB | the return edge must not ring the tank again |
| test_ctrl | cosim_failures, found and code of both searches | 0, and codes 10 and 5 found | the bench's own checks |
| qcell | flat_04_pct, df_peak_1v_pct, tail_change_pct, tail_margin_mv | 5 %, 102 %, 1 %, 0 mV | the project's rows |

Every other figure is printed with no limit, for example the detector's supply current in TEST
(about 0.44 mA), the buffer's 1-dB point at the tank and the load each block puts on the tank.
The kick bench's tank is a fixed 10 pF with 560 ohm standing in for the loaded tank, so its ring is
an estimate. The test bench holds the row on the whole circuit.

## Corners

| Corner | Devices | Temperature | Supply | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.32 V | wcs | slow devices cold at high supply |
| ff_hot_low | ff | 105 C | 1.08 V | bcs | fast devices hot at low supply |
| ss_hot_bcs | ss | 105 C | 1.08 V | bcs | slow devices against fast passives, at the lowest gm and headroom |
| ff_cold_wcs | ff | -40 C | 1.32 V | wcs | fast devices against slow passives, at the strongest gm |

The two passive crossings take the temperature and supply of ss_hot and ff_cold, which set the
lowest and highest gain. The crossings are entries in lna915/setup.py, beside the four sign-off
corners of the limits file.

## Results at the crossings

Run: `make crossings` on a working copy of commit 21963d0, with every drawn block taken from its
extraction (merged fingers for lna_core, cap_bank, q_dac, out_buffer and env_det, Magic's netlist for
the others) and the re-sized detector and kick. The blocks of the test path pass at every crossing.
The Q cell misses three of its rows at the two hot, low-supply crossings, as it did on the schematic.

| out_buffer | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| gain_diff | 0.916 | 0.880 | 0.885 | 0.911 |
| 1-dB point at the tank (mV peak) | 519 | 455 | 470 | 524 |

| env_det | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| Threshold at the tank (mVpp) | 41.7 | 58.5 | 43.7 | 51.0 |
| Threshold at the output (mVpp) | 38.2 | 51.5 | 38.7 | 46.4 |
| Assert time at 200 mVpp (ns) | 3.7 | 6.9 | 6.7 | 3.7 |
| DET with no signal, at 20 mVpp, with TEST low | low | low | low | low |

The block bench's burst method reads the merged detector's threshold lower than the ramp of its own
configuration (env_det.toml, Magic's netlist, 75 to 92 mVpp at the tank over the sign-off corners),
because the merged fingers carry less gate capacitance (gain to the rectifier 3.09 against 2.61 at
tt) and a burst reaches its level at once. It stays inside 35 to 140 mVpp at the output, with its
lowest margin at the slow-cold and hot-bcs crossings.

| kick | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| Ring at the tank, kicking edge (mVpp) | 7.65 | 5.08 | 4.99 | 7.72 |
| Ring at the output, kicking edge (mVpp) | 7.01 | 4.48 | 4.41 | 7.03 |
| Ring at the tank, return edge (mVpp) | 0.29 | 0.34 | 0.35 | 0.28 |
| Return edge over kicking edge (dB, at most -20) | -28.4 | -23.4 | -23.0 | -28.7 |

| test_ctrl | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| cosim_failures | 0 | 0 | 0 | 0 |
| First search, shifted out | found, 10 | found, 10 | found, 10 | found, 10 |
| Second search, shifted out | found, 5 | found, 5 | found, 5 | found, 5 |

| qcell | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| flat_04_pct (max 5) | 3.95 | **9.22** | 4.92 | 3.41 |
| df_peak_1v_pct (max 102) | 100.0 | 100.0 | 100.0 | 100.0 |
| tail_change_pct (max 1) | 0.49 | **1.45** | 0.90 | 0.62 |
| tail_margin_mv (min 0) | 65.4 | 17.1 | **-0.16** | 88.3 |
| cascode_margin_mv (no row) | 144 | -93 | -48 | 107 |

The Q cell's failures at the crossings are the same shortage of headroom at 1.08 V and 105 C that
ss_hot shows in the sign-off run (tail_change_pct 1.67 % there), and not a case that only the
crossings reach. The cell's tail and cascode lose saturation as the pair steers, and at ff_hot_low
the gm at 0.4 V falls 9 % below its small-signal value at code 0. These belong to the Q cell and its
DAC and are listed in signoff/pending, not mended here.

## Sign-off corners

Run: `make blocks CORNER="tt ss_cold ss_hot ff_cold"` on the schematics of an earlier edition, with the
first kick and detector; it was not repeated on the extracted blocks. Every test-path
block passes at every corner.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Buffer gain | 0.898 | 0.908 | 0.885 | 0.911 |
| Detector threshold at the tank (mVpp) | 101.0 | 81.2 | 113.3 | 96.2 |
| Detector threshold at the output (mVpp) | 90.7 | 73.7 | 100.2 | 87.6 |
| Kick ring at the output, rising edge (mVpp) | 5.66 | 5.47 | 5.25 | 5.82 |
| test_ctrl failures | 0 | 0 | 0 | 0 |

## Detector threshold under mismatch

Run: `make detector-mismatch` on the schematic of the first detector, in an earlier edition, before it was
drawn and re-sized; it was not repeated. The drawn detector's own configuration has a row under four
fixed mismatch seeds at tt instead (datasheet). The header takes the kit's mismatch sections (mos, res and cap with
the _mismatch suffix), and `.options seed=N` fixes each draw, so a seed gives the same figures on
every run. The threshold is the lowest burst level that raises DET within 300 ns, found by bisection
between the bracketing levels, so it reads up to 2.5 mVpp high between 80 and 120 mVpp at the source
and up to 5 mVpp high above 120. The output figure uses the buffer gain of the corner (0.885 at
ss_hot, 0.911 at ff_cold).

| Seed | ss_hot, tank (mVpp) | ss_hot, output (mVpp) | ff_cold, tank (mVpp) | ff_cold, output (mVpp) |
|---|---|---|---|---|
| 1 | 96.0 | 85.0 | 88.7 | 80.8 |
| 2 | 123.1 | 108.9 | 101.1 | 92.1 |
| 3 | 103.4 | 91.5 | 93.7 | 85.3 |
| 4 | 132.9 | 117.6 | 110.9 | 101.1 |
| 5 | 123.1 | 108.9 | 103.6 | 94.3 |
| 6 | 123.1 | 108.9 | 101.1 | 92.1 |
| 7 | 123.1 | 108.9 | 103.5 | 94.3 |
| 8 | 137.9 | 122.0 | 110.9 | 101.1 |
| 9 | 86.2 | 76.2 | 83.8 | 76.4 |
| Min | 86.2 | 76.2 | 83.8 | 76.4 |
| Max | 137.9 | 122.0 | 110.9 | 101.1 |

Every seed stays inside 35 to 140 mVpp at the output, and DET stays low with no signal, at
20 mVpp and with TEST low in every seed. Note that nine seeds do not show 3 sigma. Taken as a normal
spread, the ss_hot seeds (mean 103, standard deviation about 15 mVpp at the output) reach about
149 mVpp at 3 sigma, above the window, and the threshold sits well above the 70 mVpp the
architecture aims for.

We tried centring it by cutting the replica's gate split from +-45 mV to +-35 mV (7 kohm instead of
9 kohm). The nominal threshold fell to 53 to 66 mVpp at the output over the sign-off corners, but
under mismatch seed 9 at ss_hot raised DET with no signal, and seed 1 fell to 46 mVpp at the tank.
The offset that lowers the threshold in seed 9 is thus close to 35 mV at the rectifier, so the split
stayed at +-45 mV and spice/env_det.spice is unchanged. The detector's offset, not its centring,
is what limits it. The window at 3 sigma is open until that offset is found and reduced.
