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
| `make crossings` | every block bench at the four crossings below, and env_det also at the four sign-off corners, table in build/blocks/crossings.txt |
| `python3 -m lna915.blocks detector` | env_det alone at the sign-off corners and the crossings, table in build/blocks/detector.txt |
| `make detector-mismatch` | env_det with the kit's mismatch models at tt, seeds 1 to 25, merged netlist, table in build/blocks/detector-mismatch-merged.txt |

None of these runs in CI. test_ctrl needs build/test_ctrl.so, which `make cosim` builds. The detector
runs in the crossings and mismatch targets simulate its extraction, so `make extract` comes first; each
corner runs on Magic's netlist and on the merged one, whose fingers are joined as LVS joins them and
which the whole circuit simulates. `make block-env_det` simulates the schematic.

## Limits

Tank swings are carried to the output through the buffer gain measured at the same corner, so the
env_det and kick benches always run with out_buffer. The Q cell is judged on the project's own rows
for its bench (qcell_flatness, qcell_rise, qcell_tail_change, qcell_tail_margin).

| Block | Figure | Limit | Where it comes from |
|---|---|---|---|
| out_buffer | gain_diff | at least 0.85 | Blocks table, into 0.5 pF at 915 MHz |
| env_det | threshold_tank_mvpp | 60 to 140 mVpp | Test mode, on every netlist |
| env_det | threshold_out_mvpp | 35 to 140 mVpp | Test mode |
| env_det | idle_high, asserted_20mvpp | 0 | DET low with no signal and at 20 mVpp for 1 us (Test mode, two codes below onset) |
| env_det | det_off_low | 1 | DET low with TEST low (detector off in normal mode) |
| kick | ring_rise_out_mvpp | 2 to 8 mVpp | Test mode, ring in the 50 ns after the kicking edge |
| kick | return_ratio_db | at most -20 dB | the return edge must not ring the tank again |
| kick | cload_diff_ff | -0.5 to 0.5 fF | tp and tn loaded alike with KICK low (The macro) |
| test_ctrl | cosim_failures, found and code of both searches | 0, and codes 10 and 5 found | the bench's own checks |
| qcell | flat_04_pct, df_peak_1v_pct, tail_change_pct, tail_margin_mv | 5 %, 102 %, 1 %, 0 mV | the project's rows |

Every other figure is printed with no limit, for example the detector's supply current in TEST
(0.67 to 0.78 mA), the buffer's 1-dB point at the tank and the load each block puts on the tank.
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

The detector and the kick were redrawn after this run, so its env_det rows are left out (see
Detector threshold below), and its kick rows are for the kick before the dummy on tn was added.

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
first kick; it was not repeated on the extracted blocks. Every test-path block passes at every
corner. That run's detector rows belonged to a detector since replaced and are left out.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Buffer gain | 0.898 | 0.908 | 0.885 | 0.911 |
| Kick ring at the output, rising edge (mVpp) | 5.66 | 5.47 | 5.25 | 5.82 |
| test_ctrl failures | 0 | 0 | 0 | 0 |

## Detector threshold

The detector amplifies the tank swing in one differential stage whose gates sit on tp and tn at the
tank's own DC level. Each load is two rppd units (1 um by 7 um) in parallel, about 1 kohm. On the
merged netlist of commit 3ff8bf3 at tt the stage's differential gain is 2.76 at 100 MHz and 2.63
at 915 MHz, and it falls by 3 dB at 2.79 GHz, 3.05 times the carrier (an AC run of the preamp
alone, tank nodes driven from VDD), so the wiring moves the gain by a few percent only. The
coupling capacitors sit beside the preamp's channel and a quiet track runs between an and ap. The
layout before (capacitors 25 to 45 um lower, an and ap on neighbouring tracks, units of 1 um by
7.5 um) gave 2.49 GHz in the same run. The pair runs 600 uA from 24 bias units,
with an enable switch stacked on its tail. AC coupling carries the amplified swing to a
source-coupled peak follower. A replica of the follower has its gates four of the same rppd units
above and below vb, at about 4.4 uA, and the comparator trips when the follower's output passes the
replica's. Since the step and the preamp load are the same unit, the resistor corner cancels to
first order. What is left is the ratio of the step current to the tail current and the pair's gm/I,
which follows temperature.

The threshold is the lowest burst level that raises DET within 300 ns, found by bisection between
the bracketing levels, so it reads up to 2.5 mVpp high between 80 and 120 mVpp at the source and up
to 5 mVpp high above 120.

Run: `python3 -m lna915.blocks detector` (the env_det part of `make crossings`) on commit 3ff8bf3,
after `make extract`. Figures are at the tank, from the extracted detector.

| Corner | Magic's netlist (mVpp) | Merged netlist (mVpp) | Assert time at 200 mVpp, merged (ns) | Supply current in TEST (mA) |
|---|---|---|---|---|
| tt | 103.0 | 100.8 | 12.9 | 0.73 |
| ss_cold | 87.7 | 85.5 | 9.2 | 0.67 |
| ss_hot | 96.3 | 93.8 | 16.4 | 0.69 |
| ff_cold | 105.0 | 102.8 | 9.7 | 0.78 |
| ss_cold_high | 96.7 | 94.9 | 9.1 | 0.73 |
| ff_hot_low | 118.7 | 113.7 | 19.2 | 0.73 |
| ss_hot_bcs | 75.9 | 73.8 | 14.1 | 0.69 |
| ff_cold_wcs | 115.2 | 113.8 | 10.1 | 0.77 |

On Magic's netlist the threshold runs from 75.9 mVpp (ss_hot_bcs) to 118.7 mVpp (ff_hot_low), and
on the merged netlist from 73.8 mVpp (ss_hot_bcs) to 113.8 mVpp (ff_cold_wcs), inside 60 to
140 mVpp at every entry. The two netlists differ by at most 5.0 mVpp. At every entry DET stays low
with no signal, at 20 mVpp for 1 us and with TEST low.

With TEST low and vbn at VSS the detector draws only leakage: 10.4 nA at tt and 27 C (1.2 V), and
0.63 uA at ff and 105 C (1.32 V), 0.57 uA at 1.08 V. These come from a 2 us transient on the merged
netlist of commit 3ff8bf3 with en and vbn at VSS and the tank nodes at VDD. The enable switch stacked
on the 96 um tail keeps the full supply off that device alone. The block bench with TEST low (vbn
still biased) reads 0.58 uA at ff_hot_low on the merged netlist, and read 2.7 uA there on a schematic
of the same preamp without the switch.

## Detector threshold under mismatch

Run: `signoff run signoff/env_det.toml -j 1` on commit 3ff8bf3. Its rows simulate the merged
netlist with the ramp bench of that configuration (benches/blocks/env_det_row.sp), which raises a
915 MHz tone slowly through 480 ohm per side and reads the tank swing in the cycle before DET rises.
DRC and LVS pass, and so does the nominal row at every sign-off corner.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| detector_threshold (mVpp, 60 to 140) | 108.6 | 92.8 | 104.8 | 109.6 |

The mismatch row runs 25 fixed seeds at tt and judges mean and three sigma. It is not met: the seeds
run from 70.5 to 131.0 mVpp, with a mean of 104.1 and a sigma of 14.7 mVpp, so mean + 3 sigma is
148.1 mVpp against 140, and mean - 3 sigma is 60.2. The ramp reads the threshold a few mVpp higher
than the burst bench, which we put down to the comparator's delay near the trip point: with the
slower comparator of the second design below, the ramp's nominal figure rose by 10 mVpp at tt while
the burst bench's moved by 2.4.

Four designs were run through the same row. The middle two were working copies between the two
commits.

| Design | Seeds (mVpp) | Mean | Sigma | Mean - 3 sigma to mean + 3 sigma |
|---|---|---|---|---|
| Units of 1 um by 7.5 um, step source 3.35 um (commit f87a9b5) | 81.0 to 134.6 | 109.9 | 12.8 | 71.5 to 148.4 |
| The first, with the comparator pair and mirror at 32 um2 a device | 86.0 to 138.4 | 119.8 | 12.2 | 83.4 to 156.3 |
| The second, with xm13 back at 8 um2, follower tails at 32 um2, the PMOS bias diode and its NMOS feed at 16 um2, and a step source of 2.7 um | 84.3 to 133.5 | 105.8 | 12.3 | 68.9 to 142.6 |
| This edition, units of 1 um by 7 um (commit 3ff8bf3) | 70.5 to 131.0 | 104.1 | 14.7 | 60.2 to 148.1 |

Larger comparator, tail and bias devices left the sigma near 12 mVpp, so none of them holds the
spread, and a smaller step raised it. The third design also moved the threshold at ss_hot_bcs
down to 57 mVpp on the burst bench, outside its window, so it was not kept. The threshold grows
about as the square of the replica's step (on the schematic at tt, 87.7 mVpp with a step source of
3.2 um and 104.3 mVpp with 3.5 um), so an offset of 1 mV at the follower gates, against a step
near 44 mV, moves it by some 5 %. We expect a larger step, with more preamp gain ahead of it, to
cut the spread, since the rectifier then works where its output follows the amplitude linearly.
That is not done in this edition, and the row stays open.

In the CI run of 0e1ec42, whose bias is the one that holds the input pair's transconductance, the
same row gave 49.4 to 152.4 mVpp as mean and three sigma over the 25 seeds, and the nominal row
108.6, 92.8, 104.8 and 109.6 mVpp at tt, ss_cold, ss_hot and ff_cold.
