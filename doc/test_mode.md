# Test-mode transients

The test bench checks the oscillation test mode on the whole circuit, with every analog block
extracted and test_ctrl in d_cosim. At each corner and mismatch sample it trims, finds the onset by
AC, and runs two transients from TEST's rise, each in a process of its own: one that holds the code
four below onset and then loads onset+2, and one that loads onset-2. The logic kicks the tank four
clocks after the load, at 650 ns.

Most of the bench's CPU time went into the onset+2 run at full swing, long after DET had risen, so
that run now pauses 10 ns after the load, waits for DET, and stops 50 ns later. DET can rise before
the kick, because onset+2 grows from the code switch alone, and then the run stops before it; the
onset-2 run checks the kick. The swing is read over the last 10 ns, since at DET itself it is still
under 200 mVpp at some corners. The onset-2 run ends 1 us after its kick, or earlier once its ring
has died away: at 300 ns after the kick it looks at the output's swing over the last 50 ns, and when
that is under 1 mVpp and a tenth of the kick's ring, with DET low since the load, the run ends
there. Two codes below onset the ring decays with a time constant of 20 to 60 ns, and a tank that
has decayed cannot grow again without drive, so the rest of the window adds nothing. A ring that has
not died away by then runs the full window. Both step at 100 ps;
against 50 ps (tt and two mismatch samples on the same netlist) the swings agreed within 1% and DET
rose 5 to 12 ns later.

## Stopped against full length

The stopped runs are the test bench of the whole CI run of commit 710f037 (.ci/run in a fresh clone
on six cores). The full-length runs are `LNA915_TEST_FULL=1 signoff sim signoff/lna.toml test
--corner tt,ss_cold,ss_hot,ff_cold --samples 0` on a working copy of commit 21963d0, whose netlists
and test transients are the same but for the stopping rule; those run onset+2 to 1 us after the load
and read its last 10 ns. Every block is extracted in both. CPU seconds are each run's own cpu_s; the
full-length runs shared the machine with other runs, which raises CPU time by up to a third.

| Corner | Onset | Above swing, stopped / full (mVpp) | Above detect | DET after the load | Below swing (mVpp) | Below detect | Kick ring (mVpp) | CPU s, stopped / full |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 247 / 821 | 1 / 1 | 561 ns | 6.46 / 6.46 | 0 / 0 | 6.46 / 6.46 | 152 / 543 |
| ss_cold | 15 | 229 / 775 | 1 / 1 | 546 ns | 6.42 / 6.42 | 0 / 0 | 6.42 / 6.42 | 148 / 550 |
| ss_hot | 19 | 1094 / 1092 | 1 / 1 | 285 ns | 6.25 / 6.25 | 0 / 0 | 6.25 / 6.25 | 146 / 701 |
| ff_cold | 13 | 939 / 1031 | 1 / 1 | 201 ns | 6.66 / 6.66 | 0 / 0 | 6.66 / 6.66 | 133 / 809 |

Every test row and the kick ring give the same verdict both ways, and the onset-2 figures are the
same to the last digit, since that run is unchanged. Where DET rises after the kick (tt and ss_cold)
the oscillation is still growing when the stopped run ends, so its swing is the lowest and closest
to the limit, and it still clears 200 mVpp. Where DET rises before the kick the tank is at or near
its full swing by then. Over the 8 mismatch samples at tt the lowest stopped swing was 378 mVpp
(README).

## Early end of the onset-2 run

With the early end, `signoff sim signoff/lna.toml test --corner tt --samples 0` on the merged
detector and bias (every block extracted) ended the onset-2 run at 950 ns, 300 ns after the kick,
with 0.0006 mVpp over its last 50 ns against a kick ring of 6.44 mVpp. The onset-2 swing and the kick
ring are both read from the kick's own 50 ns, so they cannot change with the end of the run. The
bench took 132 CPU seconds there. The same bench with the full window took 184 CPU seconds on the
detector's own branch, which still had the earlier bias and no noopiter option, so the two figures
are not a clean comparison.
