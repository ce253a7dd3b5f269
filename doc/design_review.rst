Design review of lna915
=======================

The plan of lna915 was reviewed three times before design work, each review given only the
specification and the plan. Each finding below came with a failing case worked by hand analysis,
with no circuit run. The plan was changed for every one of them, and no limit of the specification
was eased. A later reading of the plan, again with nothing simulated, added case S1. The last column says whether the test or run that covers
a finding exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 24 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - Four codes below onset the bandwidth can exceed 45 MHz at ff_cold when the step per code is
       as large as 0.09 of the tank conductance.
     - high
     - The step per code is held under 0.065 of the tank conductance, and the onset between codes 5
       and 28. The trim stops with an error when no legal code meets 45 MHz.
     - The rf bench prints dg_over_gt, g_onset4_ms and onset4_bw_mhz at every corner. A pytest trims
       a synthetic tank whose onset-4 bandwidth is 47 MHz and expects the error.
     - yes
   * - R2
     - Onset found before centring is taken at the wrong tank loss (loss scales as 1/f^2), so the
       margin is a code short at ss_hot.
     - high
     - The trim centres at QCODE 0, finds the onset, picks Q, centres again, finds the onset again
       at the final FCODE and lowers Q to a margin of four codes.
     - A pytest on a synthetic tank with 1/f^2 loss that starts 4% off centre. The rf bench prints
       the onset at the final codes at every corner.
     - yes
   * - R3
     - A doublet in moderate inversion holds its gm only over about 1.4 times its tanh scale, so
       IIP3 at ff_cold rests on a fragile cancellation, and an intercept read where the IM3 slope is
       3 finds no level.
     - high
     - Unit doublets at a fixed current density, switched in binary groups, with source degeneration.
       IIP3 is the lower of the intercepts read at -50 and -40 dBm, with the slope printed.
     - The qcell bench prints the small-signal and describing-function gm at 0.4 and 0.85 V peak
       differential. No row reads it, so the whole sign-off run skips it, and it has been run at tt
       with signoff sim. The model bench with the IM3 slope and the 20% offset run is not built
       yet.
     - partly
   * - R4
     - A code just past onset grows too slowly to be caught in its own step, and a model Q cell
       0.19 mS weak moves the model's onset one more code, so the search reports onset+2.
     - high
     - The model's negative conductance is fitted per code to the tank's real admittance at
       resonance. The watch is 24 clocks.
     - The Icarus bench of the logic, with per-code growth delays, accepts only onset or onset+1.
       The search bench on the model is not built yet.
     - partly
   * - R5
     - The bank could not pull the peak to 915 MHz at bcs.
     - medium
     - Fixed MIM and a 2.7 pF bank, with the centre near the middle of the code range at tt. The
       trim stops with an error when the centre code saturates more than 4.1 MHz off.
     - The rf bench prints centre_code and peak_mhz at every corner. The crossing runs with fast
       devices and bcs capacitors are not run yet.
     - partly
   * - R6
     - Gain and noise at ss_hot were budgeted too high.
     - medium
     - 22 dB at tt, 19.5 dB held at ss_hot.
     - The rf bench prints gm_input_ms, gain_915_db, gain_band_min_db and nf_915_db at ss_hot.
     - yes
   * - R7
     - TEST released the logic's reset asynchronously, so about one search in a thousand could end
       in a state where DONE never rises.
     - medium
     - The release is synchronised by two flops, QCODE loads on the first clock after it, and
       unused states return to idle.
     - The RTL and its Icarus bench have both. The gate-level run of the routed netlist with TEST
       released at 20 offsets across a clock edge is not built yet, since the flow is not.
     - partly
   * - R8
     - A kick that does nothing passes the rows at onset-2, which hold only maxima.
     - low
     - The test bench prints kick_mvpp, the ring in the 50 ns after the kick at onset-2, and the
       project's own row kick_ring holds it to 2 to 8 mVpp.
     - The planted fault that disconnects the kick capacitor from the tank must fail kick_ring.
     - yes
   * - R9
     - The CPU table left out whole runs.
     - low
     - Every bench prints its own CPU seconds (cpu_s), and CI prints its wall time and CPU time.
     - Every run of CI.
     - yes
   * - S1
     - The onset+2 run started with QCODE at onset+2, so the tank was past onset before the kick and
       reached full swing from noise. Neither the 1 us limit, a slow DAC bit nor a dead kick could
       fail it.
     - high
     - The test bench holds QCODE at onset-4 until 30 ns before the load clock and then sets the code
       under test. Swing and DET are timed from the QSEL change, and the kick row fails a run whose
       kick is outside 2 to 8 mVpp.
     - The test bench checks that QSEL holds onset-4 until the load and reads the 1 us window from
       the QSEL change. The kick fault covers the dead kick.
     - yes
