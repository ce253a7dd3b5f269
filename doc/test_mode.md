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
under 200 mVpp at some corners. The onset-2 run ends 1 us after its kick. Both step at 100 ps;
against 50 ps (tt and two mismatch samples on the same netlist) the swings agreed within 1% and DET
rose 5 to 12 ns later.

## Stopped against full length

Both runs below used the same working copy of commit 21963d0, every block extracted: the stopped
run is the test bench of a whole `signoff run signoff/lna.toml`, and the full-length run is
`LNA915_TEST_FULL=1 signoff sim signoff/lna.toml test --corner tt,ss_cold,ss_hot,ff_cold --samples 0`,
which runs onset+2 to 1 us after the load and reads its last 10 ns. CPU seconds are each run's own
cpu_s, with other runs sharing the machine.

| Corner | Onset | Above swing, stopped / full (mVpp) | Above detect | DET after the load | Below swing (mVpp) | Below detect | Kick ring (mVpp) | CPU s, stopped / full |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 246 / 821 | 1 / 1 | 561 ns | 6.46 / 6.46 | 0 / 0 | 6.46 / 6.46 | 250 / 543 |
| ss_cold | 15 | 229 / 775 | 1 / 1 | 546 ns | 6.42 / 6.42 | 0 / 0 | 6.42 / 6.42 | 252 / 550 |
| ss_hot | 19 | 1092 / 1092 | 1 / 1 | 285 ns | 6.25 / 6.25 | 0 / 0 | 6.25 / 6.25 | 339 / 701 |
| ff_cold | 13 | 1028 / 1031 | 1 / 1 | 201 ns | 6.66 / 6.66 | 0 / 0 | 6.66 / 6.66 | 398 / 809 |

Every test row and the kick ring give the same verdict both ways, and the onset-2 figures are the
same to the last digit, since that run is unchanged. The stopped swing is lower where DET rises
after the kick (tt and ss_cold), because the oscillation is still growing when the run ends, and it
still clears 200 mVpp. Where DET rises before the kick the tank has already reached its full swing.
