Design review of lna915
=======================

The plan of lna915 had one review before design work, by three readers side by side, each given
only the specification and the plan and each hunting one kind of failure (ordinary operation,
limits and mode changes, the budgets). Their findings R1 to R9 came with failing cases worked by hand
analysis, with no circuit run. A later reading of the plan, again with nothing simulated, added R10.
The first landing was then read with two-tone runs of its own on its transistors (L1 to L6), and the
revised plan had one more reading by one reader, with nothing simulated (M1 to M5). The drawn core,
the model, the search and the flow were read after they landed, with the GDS and the extraction
measured and one small deck run (N1 to N7). Every drawn block was then read with its GDS and
extraction (Q1 to Q6), and the plan for the stretch rows, power-down, the macro and the production
screen had one more reading by one reader, with cases worked by hand and nothing simulated (S1 to
S5). The plan was changed for every finding, and no limit of the specification was eased. Q1 to Q4,
S1 and S2 were then built with the macro and the production screen. D2 to D4 are breaches of the
kit's layout rules in the drawn layouts that signoff's DRC run passed. The last column says
whether the test or run that covers a finding exists in the project now.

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
     - The qcell bench sweeps every code and holds the flatness at every corner (rows qcell_flatness
       and qcell_rise). make iip3 gives the transistor two-tone with its IM3 slopes. The model bench
       prints the model's intercepts at -50 and -40 dBm with their IM3 slopes at every corner, and
       again with the fitted offset ratio moved 20% either way. The planted fault that quarters the
       Q cell's tail current must fail the iip3 row.
     - yes
   * - R4
     - A code just past onset grows too slowly to be caught in its own step, and a model Q cell
       0.19 mS weak moves the model's onset one more code, so the search reports onset+2.
     - high
     - The model's negative conductance is fitted per code to the tank's real admittance at
       resonance. The watch is 24 clocks.
     - The Icarus bench of the logic, with per-code growth delays, accepts only onset or onset+1.
       The model bench prints the model's AC onset beside the extracted one, and the search bench runs
       the logic's whole search on the model from start code 8 at every corner (row onset_search).
     - yes
   * - R5
     - The bank could not pull the peak to 915 MHz at bcs.
     - medium
     - Fixed MIM and a 2.7 pF bank, with the centre near the middle of the code range at tt. The
       trim stops with an error when the centre code saturates more than 4.1 MHz off.
     - The rf bench prints centre_code, bank_margin_codes and peak_mhz at every corner, and the row
       bank_margin holds two codes to either end. make crossings runs ff devices with wcs passives
       and ss devices with bcs passives.
     - yes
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
     - The RTL and its Icarus bench have both. The flow bench runs the routed netlist in Icarus with
       TEST released at 20 offsets from -1.0 to +0.9 ns about a clock edge (row flow_release). That
       run has no delays, because Icarus cannot annotate the flow's SDF on the kit's cells, so the
       flops' recovery window is judged by the flow's timing alone (listed in signoff/pending).
     - partly
   * - R8
     - A kick that does nothing passes the rows at onset-2, which hold only maxima.
     - low
     - The kick bench prints kick_mvpp, the ring in the 50 ns after the kick at onset-2, and the
       project's own row kick_ring holds it to 2 to 8 mVpp.
     - The planted fault that disconnects the kick capacitor from the tank must fail kick_ring.
     - yes
   * - R9
     - The CPU table left out whole runs.
     - low
     - Every bench prints its own CPU seconds (cpu_s), and CI prints its wall time and CPU time.
     - Every run of CI.
     - yes
   * - R10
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
   * - L1
     - On the first cut's transistors after trim, tones of -50 and -40 dBm gave an IIP3 of -20.7 dBm
       at tt and -22.9 dBm at ff_cold, and the cell's describing-function gm fell 17% at 0.4 V.
     - high
     - Unit doublets of 84 uA a tail with 2.85 kohm of rppd per device, tuned to the flatness bounds
       at every code and corner.
     - Rows qcell_flatness and qcell_rise (qcell bench, every corner), q_cell_rf_flatness and
       blocker_ringdown (main bench), and make iip3 at tt and ff_cold, recorded in doc/linearity.md.
     - yes
   * - L2
     - The slow corners centred at code 1, and extracted wiring on tp and tn lowers the peak further.
     - high
     - The fixed MIM was set again on the extracted core, which puts tt at code 8, the slow corners
       at 3 and ff_cold at 13.
     - The rf bench prints bank_margin_codes and the row bank_margin holds it at two codes or more.
     - yes
   * - L3
     - An integer onset code hides how close a mismatch sample sits to a step.
     - medium
     - The rf and test benches print the fractional onset.
     - fractional_onset in every corner and sample log of the rf and test benches.
     - yes
   * - L4
     - make main and the sign-off run printed 23.08 and 23.33 dB on the same commit.
     - medium
     - The standalone header takes the spice options of signoff/lna.toml, so both runs solve with
       the same tolerance, and the tone run steps at 10 ps. At 40 ps the gain moved 0.41 dB
       between reltol 1e-3 and 1e-4 (22.25 and 22.66 dB at tt).
     - signoff sim of the main bench at tt with reltol 1e-3 and with 1e-4 both printed 22.894 dB at
       10 ps, and make main printed 22.8943 dB, on the extracted core.
     - yes
   * - L5
     - Ring-down read the solver's floor, 185 to 192 dB at every corner, so a slow decay passed.
     - low
     - The main bench fits the ring's decay after a -20 dBm tone and prints the loaded Q beside the
       Q from the AC bandwidth.
     - Row ring_q holds their ratio within 0.8 to 1.2 at every corner.
     - yes
   * - L6
     - Block benches named the kit's install path and had no make target, bench.py and testmode.py
       imported each other, this document miscounted the reviews, the qcell bench had no row, and
       the kick row ran on the longest bench.
     - low
     - Block benches take PDK_ROOT and the corner from lna915.blocks (make blocks), the session
       code moved to lna915.session, the qcell bench has rows, and kick_ring runs on its own kick
       bench.
     - make blocks; the kick fault reruns only the kick bench.
     - yes
   * - M1
     - A linear doublet leaves the DAC's switch and sink about 0.22 V at ss_cold, and a sink that
       leaves saturation as the pair steers makes the gm grow with swing.
     - high
     - q_dac was resized with the cell: the switch is also the group's cascode, and the sinks run in
       weak inversion from a cascoded reference.
     - Rows qcell_tail_margin and qcell_tail_change at every corner. The tail change is 1.8% at
       ss_hot against 1%, which is listed in signoff/pending.
     - yes
   * - M2
     - The base group was fixed in three places that disagreed, and a one-unit LSB is symmetric about
       both axes only at the centre of an odd-by-odd array.
     - high
     - A 5 x 7 array with the LSB at its centre and a base group of four. The benches read the base
       count from the netlist, the schematic's or the extracted one.
     - Rows q_step and onset_window at every corner, q_step_mismatch and onset_window_mismatch over
       the test bench's samples, and pytest cases with a base of four units.
     - yes
   * - M3
     - Capacitance-only extraction cannot change a DC figure, so DC rows see nothing of the layout.
     - medium
     - The main bench reads the cell's describing function at 915 MHz from the ring after a -20 dBm
       tone, and core.toml's own row is the extracted core's tank conductance at 915 MHz.
     - Rows q_cell_rf_flatness (main bench) and onset_estimate (core.toml) at every corner.
     - yes
   * - M4
     - Two offset tanh terms fitted over the whole swing can miss g3 by a factor of two.
     - high
     - The model's fit holds g1 and g3 to a polynomial over plus and minus 0.15 V, with the
       describing function up to 0.85 V as the second objective.
     - The model bench prints the model's g3 over the transistors', from the same DC sweep of each,
       held within 40% by the project's row model_g3 at every corner. make iip3 is recorded beside
       the model in the linearity notes.
     - yes
   * - M5
     - An extracted core of unit devices multiplies every transistor run, to 40 or 50 minutes of CI.
     - high
     - The benches simulate the project's own extracted netlist, with parallel fingers and units
       merged as LVS merges them and Magic's capacitance kept (make extract).
     - CI's printed wall time. Merged against unmerged, once, at tt with the rf bench: 22.95 against
       21.70 dB, a listed miss in signoff/pending, caused by the kit model's capacitance for
       one-gate finger devices (Linearity of the Q cell).
     - yes
   * - N1
     - In a fresh clone ``make main`` stops at once because the merged extraction is missing, so the
       two commands a newcomer types do not do the set-up.
     - medium
     - ``make main`` builds the layouts, the extractions, the model and the d_cosim library before
       it runs, and README's use section opens with ``make main`` and ``make test``.
     - .ci/run starts with ``make clean``, ``make main`` and ``make test`` in its fresh clone, before
       anything else is built.
     - yes
   * - N2
     - Every Q-cell unit was drawn one way, so in all 35 units the wide device on tp sits 5.1 um
       left of the one on tn and an x gradient adds up, and the strap swap left tp on the longer
       stub in 21 of 35 units.
     - medium
     - Units right of the array's vertical axis are mirrored, the centre column splits by row, and
       tp takes the upper bus above the horizontal axis and on the left of the centre row, so every
       group of two or more units has equal halves of each orientation and bus order. Units whose bus
       order differs from their row's lines jog to them on Metal3.
     - ``make layout`` prints each group's counts. core.toml's row core_pair_balance holds tp/tn to
       1% of the larger or 0.5 fF in the extraction.
     - yes
   * - N3
     - The input row's tracks ran gn, gp, sn, sp (gp 14.6 against gn 11.0 fF, sn 20.5 against sp
       16.5), and ta4 coupled 6.35 fF to tp against tb4's 0.37 fF to tn.
     - low
     - Both gates lie below both sources, each pair between vss shields; tp and tn sit between
       shields too. In the Q cell each group's six tracks sit between vss shields, every strap of a
       group spans the group's widest stub on both sides, and the dummy units right of the axis are
       mirrored as well.
     - core.toml's row core_pair_balance on gp/gn, sp/sn, tp/tn and each ta/tb pair, and the pair
       table that ``make extract`` prints.
     - yes
   * - N4
     - The kick's return edge 100 ns later rang the tank again, so the two rings added as
       abs(1 - exp(j 2 pi f 100 ns)), 2 at 915.0 MHz and 0.56 at 911 or 919 MHz.
     - low
     - The kick's pull-up is a small PMOS behind 136 kohm of rhigh, so the driven plate returns over
       5 to 18 ns and only the falling drive edge (KICK rising) rings the tank.
     - Row kick_return of the kick_edges bench, at the trimmed codes with the peak moved to 911 and
       919 MHz, at tt and ff_cold, and kick.toml's own row on the block in fixed tanks at every
       corner.
     - yes
   * - N5
     - The model's IIP3 margin rested on transistor two-tones at tt and ff_cold only, and the model
       takes the input pair as linear.
     - low
     - ``make iip3`` runs the transistor two-tone at all four corners.
     - The four corners side by side with the model's figures and IM3 slopes in the linearity notes.
     - yes
   * - N6
     - CI cost 164 CPU minutes, about 85 wall minutes on 2 cores, 119 of them in the test bench's
       onset+2 runs at full swing after DET had risen.
     - high
     - The onset+2 run pauses after the kick, waits for DET, stops 50 ns later and reads the swing
       over its last 10 ns; the onset-2 run ends 1 us after its kick; the main bench's runs are
       shorter; the kick ring is read from the test bench's onset-2 run.
     - .ci/run prints its CPU minutes. Stopped against full-length test runs are compared once at
       every corner in the test-mode notes, and one CI run under ``taskset -c 0,1`` is recorded.
     - yes
   * - N7
     - README ran to 230 lines and gave its results last, and the same 43-row table stood again in
       the datasheet.
     - low
     - README opens with what the IP is, its block diagram and the table of the specification's
       rows; the project's own rows and the CPU table live in the datasheet only.
     - Read in README and the datasheet.
     - yes
   * - Q1
     - Each sink row's VSS bar in q_dac stops 0.28 um short of the ring's Metal1 and VSS has no metal
       above Metal1 in the block, so up to 5.9 mA at the top code returns through p+ tap diffusion
       at 34 row ends, lifting the sinks' sources by 1 to 2 mV at the row centres. LVS passes it
       through the substrate and capacitance-only extraction cannot see it.
     - high
     - Every tap bar joins the ring's Metal1, via stacks tie each row to six 5 um Metal5 and TopMetal1
       straps on a foot bar, and the VSS port is on TopMetal1. The DAC's return drops 4.3 mV by its
       table.
     - Each layout script checks that the block's VSS is one piece on the metal and via layers alone
       and fails otherwise; ``make layout`` and the layout-table test run it for all eight blocks
       (one piece each), and the macro's table carries the DAC's return.
     - yes
   * - Q2
     - The tail spines ta4/tb4 carry up to 1.34 mA in 0.2 um Metal3 (0.6 mA allowed below 0.3 um at
       105 C), q_dac's tail lines are 0.2 to 0.3 um for the same currents, and the 0.8 um Metal5 tank
       rails carry 3 to 4 mA against 1.6 mA.
     - high
     - Every DC path in the blocks and the macro is sized for its largest current, from one operating
       point of the extracted blocks at QCODE 31 at every corner (ff_cold is the largest: 1.64 mA in
       ta4, 4.55 mA a tank side). Each layout script prints its high-current paths with density and
       IR drop from the tech LEF, and every density is within the kit's limit (worst 0.975, in
       env_det). The tail paths are not under 3 mV: the core drops up to 9.2 mV and q_dac up to
       5.4 mV, because straps wide enough inside the Q cell's array raised the Q step at ff_cold
       past its limit (three attempts, listed in signoff/pending).
     - The layout-table test holds every printed density at or under the limit and fails on a
       missing or unparsed table; its tail-drop cases for lna_core and q_dac stay in as listed
       misses.
     - yes, tail drop unmet
   * - Q3
     - Every cap_bank switch has its drains on tp and sources on tn with an even number of gates, so
       tn carries 11 fF more than tp at code 0 and 5.5 fF at codes 5 and 10 (schematic, tt).
     - medium
     - The switches have 3, 5, 9 and 17 gates, drains to the left and sources to the right, every strip
       up to one of two Metal2 buses. On the bank's merged extraction at tt tp and tn differ by 0.60 fF
       at code 0 and 0.10 fF at code 15 (11 fF before).
     - The macro's balance of tp/tn at codes 0 and 15 (``make extract``, tests/test_macro.py): 0.36 and
       0.32 of the tolerance of 1% or 0.5 fF.
     - yes
   * - Q4
     - The DAC's reference is one 6-finger device among 20-finger sinks, without abutted dummies, so
       diffusion-edge stress enters the 80/24 ratio that sets every tail current.
     - low
     - The reference and every sink are drawn from the same unit, each with one dummy finger abutted
       at both ends (gate and outer strip on VSS), and the 80/24 ratio is unchanged.
     - The drawing of q_dac with its LVS in q_dac.toml, whose step_error row holds at every corner;
       the qdac_reference_wide fault still applies and is caught.
     - yes
   * - Q5
     - The detector preamp's load poles sat near 915 MHz (2.67 kohm against 9 to 15 fF), so the
       threshold at the tank read 75 to 92 mVpp on Magic's netlist and 41.7 to 58.5 mVpp at the
       crossings on the merged netlist that the whole circuit simulates.
     - medium
     - One preamp stage on the tank's DC level whose loads and threshold step are the same rppd unit, with
       its -3 dB point at 2.79 GHz on the merged netlist at tt (3.05 times the carrier), and a layout
       script that writes its tracks out. The threshold at the tank runs from 73.8 to 118.7 mVpp over
       the sign-off corners and crossings on both netlists. The 3-sigma row is not met (60.2 to 148.1
       mVpp over 25 seeds) and stays listed in signoff/pending.
     - env_det.toml's rows on the merged netlist that lna.toml simulates, 60 to 140 mVpp at every corner
       and as mean and 3 sigma over 25 fixed seeds at tt; ``make crossings`` runs the detector on
       both netlists at the sign-off corners and crossings.
     - yes, 3 sigma unmet
   * - Q6
     - The kick's 31 fF MIM hangs on tp with nothing on tn, a fixed 0.3% imbalance of the tank.
     - low
     - A tied-off copy of the kick's driver, pull-up and MIM on tn, drawn mirrored. With KICK low the
       driven plate sits at VDD through 136 kohm, so a dummy plate on VSS would have loaded tn with
       the whole 31 fF against about 3 fF at tp; the copy gives each node 6.24 fF on Magic's netlist.
     - kick.toml's row and the kick_edges rows, and the kick_open fault still caught; the balance is
       read from the kick's own benches.
     - yes
   * - S1
     - The search may report onset+1, so a field re-trim to reported onset minus four leaves three
       codes, and the factory trim does not sit at onset-4 (tt code 10 of onset 15), so the rule
       would move tt near 19 MHz and ss_hot near 15 MHz, about 7 dB less IIP3 on the model.
     - high
     - The field rule keeps the distance that the factory trim chose on that die plus one code,
       QCODE = reported onset - (factory reported onset - factory QCODE) - 1, as product code
       (``field_qcode``). Trims at 27 C at ss, tt and ff at both supplies hold four codes of margin and
       every row from -25 to 105 C, and the margin alone from -40 C.
     - ``make screen`` (outside CI) prints the trim-drift table with the margin, gain, bandwidth,
       rejection, noise figure and the model's IIP3 at each temperature, and the escape table; a
       pytest covers the rule and its clipping.
     - yes
   * - S2
     - About 9.4 pF a side sits in the bank, so series resistance between an inductor pin and the
       bank adds w^2 C^2 R of loss, 0.3 mS for each 0.1 ohm; 200 um of 10 um TopMetal1 would move
       onset up about 3 codes and the noise figure at ss_hot by about 0.3 dB, and no extraction
       here sees it.
     - high
     - The tp and tn pins sit on the tank's axis at the macro's RF edge beside the bank's fixed MIMs, and
       the layout script prints the loop from each pin to the bank's inner fixed-MIM plate: 41.2 um of
       30 um TopMetal1, 29 mohm a side (the bank's own plates and spine are not in that figure). The
       macro's row, bank margin after trim on its extraction, is met at tt (6) and ff_cold (3) and
       missed at ss_cold and ss_hot (1 against 2), listed in signoff/pending.
     - signoff/lna915_macro.toml's row macro_bank_margin at every corner, and the printed loop
       resistance.
     - yes, slow corners unmet
   * - S3
     - The input gates recharge through 44 kohm (ss_cold) into about 12.3 pF, so 1% takes 2.5 us and a
       2 us wake-up cannot be met at ss_cold.
     - medium
     - The wake-up row is 3 us at every corner. The input gates' bias resistors went from 30 to 15 kohm,
       so the gates settle in time at ss_cold; keeping vbin up and cutting the pair at its cascode
       gates was not taken, because it would keep the replica's current flowing in power-down.
     - The power_down bench's row wake_time (at most 3 us) at every corner.
     - yes
   * - S4
     - A bandwidth window moved down to 24 to 33 MHz would put every corner at or near onset-4 and
       cost 4 to 7 dB of transistor IIP3, below -18 dBm.
     - medium
     - The window keeps its upper edge of 38 MHz and loses its lower one, and the trim takes the
       lowest legal code whose rejection at 775 MHz is at least 19 dB, else the legal code with the
       most rejection. The search on the model makes the same pick.
     - A pytest gives the pick the ss_cold responses of the CI run of 0c13983 and checks the code
       taken. The rf rows at every corner and ``make iip3`` at every corner, recorded in the
       linearity notes.
     - yes
   * - S5
     - The plan gave the macro's row 10 minutes a run at four corners, 40 CPU minutes on top of 82 to
       113, and named two budgets for a second stage.
     - medium
     - The power_down bench runs one operating point and one coarse transient a corner, and the macro
       row, when built, one trim and one AC run a corner. One budget of about 130 CPU minutes stands
       for a second stage.
     - CI prints its CPU minutes, and the datasheet's table gives CPU time per bench.
     - yes
   * - D1
     - The datasheet omitted the trim's response band and the test temperature, and gave the LSB's
       MIM as the bank's step.
     - low
     - Normal operation and Set-up state them.
     - None; every bench gives 700 MHz to 1.14 GHz.
     - no
   * - D2
     - The output buffer's vdd spine, 0.98 um of Metal3, drawn 0.22 um from the 0.4 um tank spine over
       about 10 um, breaks Mn.e (0.24 um beside a line wider than 0.39 um), in the block and the macro.
     - low
     - The vdd spine keeps 0.25 um from the tank spine.
     - tests/test_layout_rules.py checks Mn.e on Metal2 to Metal5 of every drawn layout and the macro,
       and finds M3.e in a copy with the spine 0.22 um away (a deliberate test bug).
     - yes
   * - D3
     - Without a tie over the Q DAC's switches, whose fingers are 10 um tall, the top of the right-hand
       switches lies more than 20 um from every substrate tie, where the control row's n-well is above
       them, which breaks LU.b and raises the risk of latch-up.
     - medium
     - A p+ tie across the block over the switches' gate tracks, joined to VSS on Metal1 at the ring
       and through via stacks to the VSS straps.
     - tests/test_layout_rules.py checks LU.b on every drawn layout and the macro, and finds it in a
       copy of q_dac without the tie (a deliberate test bug).
     - yes
   * - D4
     - The macro's VDD and VSS rings, 6 um of TopMetal2 each, 3 um apart all round, break TM2.bR (5 um
       beside a line wider than 5 um over a run of more than 50 um).
     - low
     - The rings are 5 um apart, and the blocks stay at least 18 um inside the inner one; the macro is
       502.6 x 1088.7 um.
     - tests/test_layout_rules.py checks TM2.bR on every drawn layout and the macro, and finds it in a
       copy of the macro with the rings 3 um apart (a deliberate test bug).
     - yes
