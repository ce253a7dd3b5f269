# Design failures

Each note gives what failed, its cause and the fix. All were met on the schematic at tt unless the
note says otherwise.

## The input pair ran at 20 uA
The first bias block left IREF on the reference diode's drain while the mirrors hung on a separate
vbn net, so vbn floated near 0.17 V and the input devices carried 20 uA instead of 0.8 mA. We now
take IREF through a 1 kohm rppd onto the diode-connected reference, whose gate is vbn.

## The tank centred at 970 MHz
With 6.7 pF of fixed MIM per side the peak sat at 970 MHz at FCODE 7, because the devices and wires
add less than the 2 pF the plan allowed. The fixed MIM is now 4 x 1.98 pF per side, which puts the
typical centre at FCODE 6 and keeps FCODE 0 above 915 MHz at wcs and FCODE 15 below it at bcs.

## QSEL stayed at zero in every AC run
The trim found no onset up to QCODE 31, since every QSEL bit sat at 0 V. In an operating point the
outputs of d_cosim keep their initial values, so the logic's reset path from QCODE to QSEL is never
evaluated before an AC or noise analysis. Each QSEL bit now leaves test_ctrl through an AOI22 that
takes the buffered QCODE pin while TEST is low and the logic's code while it is high. The normal
mode then holds its Q code without the logic, which is also what a tester expects of a static pin.

## d_cosim dropped output changes
With the d_cosim delay at 100 ps, QSEL stuck at wrong codes at ss and tt at 1.08 V and -40 C. The
QCODE bits reach the bridge a few ps apart, and d_cosim loses the first of two output changes that
fall inside its delay. The delay is now 1 ps, its lowest value.

## d_cosim could not find its library
Through libngspice, d_cosim looked for ./test_ctrl.so next to ngspice's own code models, because
the process had not changed its working folder. The benches now change to their run folder, where
the library is linked, before they load a deck.

## The logic kept its state across a reset
A second transient in one ngspice session started the logic where the first had left it, so QSEL
read 0 after TEST rose. Verilator's model is not reinitialised by ngspice's reset. Each test-mode
transient now runs in its own process, and the session seed gives it the same mismatch draw.

## A reset redrew the mismatch
ngspice's reset parses the deck again and draws every agauss() anew, so a trim search saw a new
mismatch sample on every code. The runner issues setseed with the session's seed before each
parse, which brings back the same draw.

## The follower gain held at 0.81
With its body on VSS the source follower lost too much to the body effect to reach 0.85 into
0.5 pF at any width or length tried. Each follower now sits in its own isolated p-well tied to its
source, with the well's junction to the deep n-well (the kit's isolbox) on the output.

## Test-mode transients took five minutes each
A 2 us transient of the whole circuit at a 20 ps step took about 5 CPU minutes, so the test bench
alone would have taken over an hour across its corners and mismatch samples. The test transients
now step at 50 ps (22 points a period at 915 MHz), start TEST at 20 ns, and end at the edge of the
window each row is read in.

## The detector asserted with no signal under mismatch
In the first whole sign-off run, mismatch sample 3 at tt raised DET 9 ns after TEST and held it
high two codes below onset. The first detector set its threshold with an 18 mV offset at the input
of a replica preamp, and that offset left only 4 mV between the hold node and its reference, less
than the preamps' and the comparator's own offsets. A block run of env_det with the kit's mismatch
models (seeds 1 to 8, outside the project's benches) asserted with no signal in 3 of 8 seeds.

The detector now has two DC-coupled preamp stages with about 2.4 from the tank to the rectifier
gates, AC coupling into the rectifier so that the preamps' offset does not reach it, and a replica
rectifier whose gates sit at the bias split by +-45 mV. The comparator's mirror grew from 1u/0.5u to
4u/2u, because with the small mirror the threshold still spread from 48 to 148 mVpp across seeds.
The same block run now gives a threshold of 98 mVpp at tt, 80 to 130 mVpp at the other corners
and at ff, 1.08 V, 105 C, and 89 to 135 mVpp at tt over the mismatch seeds run (1 to 3, 6 to 8
and 11 to 13), all at the tank and within the 40 to 165 mVpp that the detector is allowed there.

## The Q cell's gm fell 17% at 0.4 V
The first doublet ran 50 uA a tail through 2.1 kohm, so each pair had only about 0.1 V of linear
range and the describing-function gm at 0.4 V peak differential was 17% below its small-signal
value (qcell bench at tt). Unit doublets now run 84 uA a tail through 2.85 kohm of rppd per device,
about 0.24 V of I R, which is as much as the tail can spare at 1 V peak and ss_cold. The qcell bench
then gives at most 4.7% at 0.4 V over every code and corner, and the gm never rises with swing.

## The tail's worst point is at full swing
At 1 V peak differential the conducting device of each pair has its drain at VDD - 0.5 V, so it
sits in triode and I R alone sets how far the tail falls below that. The old 4u/1u sinks, whose
current moved 30 to 60% a volt at 0.2 to 0.4 V, changed their current by 7 to 16% over the sweep.
Each DAC switch is now also its group's cascode, with its gate at a local bias (vcas), and the sinks
run in weak inversion from a cascoded reference so that the mirror ratio holds at every corner.
At ss_hot and 1.08 V the tail still changes 1.8% over the sweep, against the project's 1%, because
the tail has about 0.26 V there and the sink and cascode together need more. That row is listed in
signoff/pending.

## vcas tracked temperature the wrong way
A strong-inversion diode for vcas put the sinks' drains at 0.30 V at ss_hot and left the cascode in
triode, with 5.9% tail change. A 2u/0.5u diode over 13.5 um of rppd now holds the drains near
0.17 V cold and 0.22 V hot, following the sinks' own saturation voltage.

## Wide doublets pulled the tank below the bank
A trial with 7.5u and 5u doublet devices added about 0.5 pF per side, which centred tt at code 4
and left both slow corners at code 0 with the peak at 906 MHz, so the trim stopped. The doublet
devices are 4.5u and 3u.

## The first drawn array failed latch-up rule LU.b
The only substrate ties were the ring around each array, so devices in the middle of the Q array
were more than 20 um from a tie (80 errors in the kit's DRC). Every unit doublet now carries a
ptap on its vss strap.

## tp and tn were not equal
With one net always on the upper bus of each row, tp had 207 fF and tn 225 fF of extracted wiring.
tp and tn now swap buses from row to row, which gives 249 and 251 fF.

## LVS refused the wire-load estimates
signoff's LVS treats the cparasitic instances of the schematic as ideal elements that cannot be
drawn. The drawn core has no wire-load estimates any more, since the extraction gives its wiring.

## The extracted core ran ten times slower
Magic gives every finger of every unit as a device of its own (824 in all), and signoff ties a
corner of each resistor body off through 1e15 ohm. With those, one rf run at tt took 270 s against
25 s on the schematic. The project's own netlist (make extract, lna915.merge) merges parallel
fingers and units as LVS does, drops the shorted dummies and the 252 floating resistor-corner nets
with their 0.2 pF of capacitance, mostly to vss, and keeps the rest of Magic's capacitance. The rf
run at tt then takes 36 s.

## A recovered singular matrix failed the run
At ff_cold the first operating point of an rf run reported a singular matrix at a resistor's
internal node and then completed by gmin stepping, but the runner took the warning as an error.
A singular matrix now fails a command only when neither gmin nor source stepping completes. The
fixture also gives the reference's two nodes a starting guess (.nodeset), since from zero the first
step at ss_hot left the bias resistor's node singular.

## One Q step was too large at ff_cold on the extracted core
The extracted core's largest step near onset at ff_cold was 0.066 of the tank conductance against
0.065. Read at resonance that step was 0.48 mS, above the 0.42 mS a unit gives in the DC sweep of
the same netlist, and we have not separated the causes. The tail went
from 92 to 84 uA and the degeneration from 2.7 to 2.85 kohm, which keeps I R and the flatness and
gives 0.063.

## Centring the detector threshold failed under mismatch
The detector's threshold sat near 100 mVpp at the output at ss_hot, so the replica's gate split was
cut from +-45 to +-35 mV to bring it toward 70. The nominal threshold fell to 53 to 66 mVpp, but with
mismatch seed 9 at ss_hot DET rose with no signal, so an offset near 35 mV at the rectifier sets
the margin, not the centring. The split is back at +-45 mV. Over 9 seeds the threshold now lies
within 76 to 122 mVpp at the output at ss_hot and ff_cold (make detector-mismatch), but its spread
does not show 3 sigma inside 140 mVpp, which is listed in signoff/pending.

## The tail's change at ss_hot stays above 1%
A third attempt at the 1% tail change, after the cascode switches and the weak-inversion vcas
above. At 1 V peak differential the conducting doublet device has its drain at VDD - 0.5 V and
sits in triode, so the lowest tail voltage is VDD - 0.5 V - its drop (0.064 V) - I R (0.24 V),
0.276 V at 1.08 V and 105 C. At rest the tail sits at 0.333 V there, which leaves the cascode
switch 0.09 V against its 0.15 V saturation voltage: it is in triode over the whole sweep, and the
sink's own output conductance, 72% of its current a volt at L = 1 um this close to saturation,
sets the change.

Tried on the extracted core, each at ss_hot only unless it says more. The first two lines are
signoff sim of the qcell bench with the edited q_dac; the others are scratch copies of that
bench's ss_hot netlist with q_dac edited, read at code 31 on a 50 mV grid:

| q_dac change | tail change | sink margin (drain - vdss - 50 mV) |
|---|---|---|
| none (the design) | 1.67% | +13.8 mV |
| sinks and reference L = 2 um | 1.14% (ss_cold 0.51, tt 0.48, ff_cold 0.41) | -8.4 mV (ss_cold +12.1) |
| sinks L = 3 um | 0.98% | about -27 mV |
| sinks twice as wide at L = 2 um | 1.39% | about +13 mV |
| sinks L = 2 um, vcas resistor 9 um instead of 13.5 um | 0.94% | about -50 mV |
| no cascode, switches driven to VDD, sinks L = 2 to 6 um | 3.1 to 5.0% | |

Every change that brings the tail change under 1% takes the sink's margin below zero at ss_hot.
The headroom would have to come from I R. A scratch bench of one unit doublet with ideal tail sinks
(outside the project's benches) gives a worst flatness at 0.4 V over the four corners of 6.4% with
the design's 0.24 V of I R, and of 12.2% with 0.16 V. The qcell bench, with the real DAC and the
input stage on the tank, gives 4.8% for the design. A 3:1 width ratio at 0.16 V is worse again, 14.1%.
So the 5% flatness row and the 1% tail change cannot both hold at ss_hot with this cell and this
supply. The design is unchanged; qcell_tail_change stays in signoff/pending with 1.67%.

## The tone's gain depended on the solver tolerance
With the tone transient stepping at 40 ps, the main bench's gain at tt read 22.25 dB with reltol
1e-3 and 22.66 dB with the sign-off's 1e-4, on the extracted core and the same trim, so the figure
was the solver's and not the circuit's. At 10 ps both tolerances give 22.894 dB, and `make main`
gives 22.8943 dB. The tone run now steps at 10 ps, which doubles the main bench's time.

## The first tank fit diverged

The model takes L, its series resistance, C and the rest of the loss per side from the tank's
admittance over 850 to 980 MHz. A Gauss-Newton fit of all four at once, started at 3 nH, ran off to
0.13 pF and a negative inductance at tt (`python3 -m lna915.model`, extracted core), because the
coil's two terms are nearly degenerate over so narrow a band. For a given coil the rest is linear in
the conductance and C, so the fit now searches the coil's L and R on a grid, narrowed twice, and
solves the other two by least squares at each point. It recovers a synthetic 3 nH, 2.16 ohm tank
to 0.2% in L and C (tests/test_model.py).

## The model's gain was 1.4 dB low

The first fit scaled the Q cell's DC conductance to RF by one factor, through onset-1 and onset.
At the trimmed code that left the model's tank conductance 0.25 mS off the transistors', and the
model's gain at 915 MHz 1.38 dB below the extracted 22.95 dB at tt, close to the 1.5 dB limit. The
RF to DC ratio is not the same at every code. Each code bit's RF conductance is now fitted to the
tank's real admittance at resonance, from AC runs at codes 0, 1, 2, 4, 8 and 16 beside the crossing
and the trimmed code, and only the always-on base group, which no AC run can isolate, takes the
bits' mean RF scale. The gain error fell to 0.48 dB.

## The model's onset sat a third of a code late

With the conductances exact at onset-1 and onset, the model's fractional onset was still 16.35
against the extracted 16.04 at tt. The fit placed the coil's loss at 1/(2 pi sqrt(LC)), but with
2.2 ohm in series the admittance is real about 0.8% lower, where the coil's parallel loss is 0.1 mS
higher. The resonance now includes the series resistance, and the model's fractional onset and gain
at tt are 16.04 and 22.92 dB (gain error 0.03 dB), from `signoff sim signoff/lna.toml model --corner tt`.

## The first planted circuit faults did not move the model's IIP3

The planted fault that must move a model figure was first to be a slip in the doublet. Each try
below was a model bench run on a copy of the project, at tt unless named, with the core schematic
(LNA915_SCHEMATIC=1) where the slip was in spice/lna_core.spice.

- Pair b drawn with the same orientation as pair a. Worked by hand, not run: the two pairs then
  give 2 A tanh(x - r) in place of A [tanh(x - r) + tanh(x + r)], whose odd part is the same, so
  the fundamental, g1 and g3 do not change and only even-order terms appear, which the
  differential tank shorts at DC and 2 MHz. No row can see it.
- Pair b with both devices wide (a copied column), in layout alone: `signoff extract` refuses to
  write a netlist that fails LVS, so `make extract` stops and the fault could not be built. With
  the same slip in the schematic too, IIP3 was -15.8 dBm. The degeneration, not the 1.5:1 ratio,
  sets the cell's linear range.
- Degeneration cut to 2.25 um and then to 0.525 um of rppd: -17.9 and -20.5 dBm. The trim moves to
  lower codes, which keeps most of the linear range.
- The Q DAC's reference sink at twice its width, so each unit runs at half its tail current:
  -19.6 dBm at tt and -21.1 dBm at ff_cold, extracted core.

At four times the reference width each unit runs at a quarter of its current, and its I R falls
fourfold. The model's IIP3 is then -23.6 dBm at tt, -24.8 at ff_cold and -24.1 at ss_cold, and
-21.4 at ss_hot, where the onset moves to code 30 (extracted core). That slip is the planted fault
tests/faults/qdac_reference_wide.patch.

## The base group's share left the tank's own loss negative

The base group's RF conductance is scaled from its DC share, and the tank's own loss is what is
left. With the planted quarter-current fault at ss_cold that left -20 uS, which the model's
parameter range refuses. The base group now gives up such a shortfall, up to a quarter of its
conductance, which keeps every code's conductance as fitted. The bench prints the shortfall.

## The search's first step collapsed at ff_cold

The search bench first fed the model from an ideal supply. At ff_cold its transient stopped at
1 ps, the logic's first output event, with "Timestep too small" on the supply's branch, while tt
and ss_hot ran. The same model card ran at the ss_hot corner's supply and temperature, and the
ss_hot card at ff_cold's, so the failure came from the exact numbers rather than from the fit.
Gear integration ran, but its damping near 915 MHz at a 50 ps step is about as large as the
tank's net growth near onset, so it cannot serve the search. 0.1 ohm of supply routing between
the source and the model's coils fixed it (`signoff sim signoff/lna.toml search --corner
ff_cold,ss_cold`).

## The kick's return edge rang the tank as hard as the kick
The inverter returned the capacitor's driven plate as fast as it pulled it down, so the falling
KICK edge 100 ns later rang the tank again (0 dB against the first ring with the peak at 911 and
919 MHz, kick_edges bench on the schematic kick at tt). A long-channel PMOS alone reached only
-18.5 dB, because its saturated current ramp still rings. The pull-up is now a small PMOS behind four
rhigh segments of 34 kohm, which return the plate over 5 to 18 ns: -26 dB in the whole circuit and
-27.7 to -30.5 dB on the block in fixed tanks.

## The DC-block MIM broke the area rule
The 81.6 um square MIM of each input DC block is over the kit's MIM.g limit of 5625 um2. Each side
is now two parallel 57.685 um units, 10.001 pF in all.

## The merge script stopped on MIM cards
lna915.merge refused cap_cmim instances, which the bank, the pads and the bias carry. It now keeps
each MIM unit as drawn.

## The merged kick held half of Magic's wiring
Merging drops the capacitance of the nets that Magic leaves at resistor body corners. In the core
that is 206 of 2358 fF, but in the kick, whose wiring is mostly its rhigh chain, it left 6.4 of
12.9 fF, which signoff rightly refuses. Blocks with few devices (input_pad, kick, bias) are now
simulated from Magic's netlist as it stands.

## The bank's LSB is wider at wcs
At wcs the kit scales the MIM by 1.1, so one code moves the peak by 8.75 MHz at the slow corners
(cap_bank.toml, extracted), and the trimmed peak can sit up to 4.4 MHz from 915 MHz, not the 4.1
MHz the plan gave. The bank's own row holds the step to 9 MHz. The kick_edges bench moves the peak
to 911 and 919 MHz, which covers 4 MHz either side.

## LVS of the bias shorted vbin to vdd
The PMOS PCell draws its first Metal1 strip and gate finger twice, which shifted the script's list
of strips by one. Duplicates are now removed before nets are assigned. A second run left one MIM's
bottom plate open, because the two Metal5 plates stood 0.8 um apart; a Metal5 bridge joins them.

## The Q DAC's gate contacts failed DRC
Metal1 over each gate contact started at the middle of the poly bar, so 314 contacts were half
covered (Cnt.h, M1.c). It now starts at the bar's edge.

## The first wide-reference fault moved the current sevenfold
A planted Q DAC reference of four times the width drawn as wider fingers cut the unit current 7.8
times, because the threshold depends on the finger width. The fault is now a slip of the finger
count, which cuts it 3.65 times, as a fourfold device should.

## The isolated wells of the followers failed DRC
Active inside an isolated p-well must sit 1.24 um inside the buried layer (nmosi.b), and the two
sides' substrate taps abutted with their contacts too close (Cnt.b, M1.b). The well tap and the
follower moved inward, and the taps share one continuous Metal1.

## signoff cannot read the isolbox
LVS stopped with "xisop uses isolbox, which is neither a defined subcircuit nor a device of the
kit", and Magic does not extract it. The isolbox left out_buffer's schematic; the drawn well and
the follower's body on its source are still checked by LVS, and spice/lna915.spice and the block
benches add the kit's isolbox junction at outp and outn. signoff/pending lists it as a tool row.

## The drawn detector lost a third of its preamp gain
Channel-and-spine routing left 9 to 15 fF on every node of the preamp-to-rectifier chain against
the 2 to 4 fF that the schematic's estimate allowed, so the gain from the tank to the rectifier
gates at tt fell from 2.55 to 1.87 on the merged netlist, and the threshold rose from 98.5 to 162
mVpp at the tank (env_det.toml, extracted). Wider track pitch moved the gain only to 1.58.

## The fast corner sat one code from the end of the bank
With every block drawn, the wiring of the bank, detector and buffer added about half a code of
capacitance at tp and tn, and the kick's lighter pull-up took some away, so the centre codes were 3
at the slow corners, 8 at tt and 14 at ff_cold (whole sign-off run of lna.toml in a working copy of
f240df6), a margin of one code at ff_cold against the row's two. A first try shrank the fixed MIMs,
which raises the peak and so moved every centre one code up (4, 9 and 15, rf bench on the same
copy). Each fixed MIM went instead from 35.9 to 36.3 um square (1.98 to 2.02 pF, 0.18 pF a side in
all), which moves every corner one code down.

## The qcell bench could not find the DAC's devices
The bench reads each tail sink's and switch's saturation voltage by instance name (xskab and so on),
which the merged extraction of the drawn q_dac renumbers, so every run stopped with "no saturation
voltage in the sweep". The bench now finds each tail's sink and switch by their nets in the netlist
it simulates, which works on the schematic and on both extractions.

## Two fault builds drew their layouts at once and one failed
The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
and deletes them after import, so the two fault builds that signoff ran side by side removed each
other's files, and one `make extract` stopped with FileNotFoundError. Each layout script now gives the
library a temporary folder of its own.

## An AC run after the tone transient lost its tank nodes
The main bench's tone run saves only the output and supply nodes, and that save list stays in force
until a reset. Once the blocker run stopped asking for new Q codes (and so stopped resetting), the
AC run that follows the tone found no v(xdut.tp), at ff_cold only, where the codes it needed were
already known. The bench now deletes the save list after reading the tone run.

## The CPU time that CI printed was zero
`times` ran in a pipeline's subshell, which has no children, so the first green CI printed 0.0 CPU
minutes. It now writes to a file from CI's own shell.

## The trim read rejection before the last centring
The first rejection-based pick judged each code's rejection at 775 MHz on responses taken before
FCODE was centred again, while the Q code pulls the peak up by about 9 MHz. At ss_hot code 11 read
19.10 dB with its peak at 921 MHz and gave 18.18 dB once centred at 912 MHz (rf bench, every block
extracted). The pick now reads each code's rejection at 775 MHz scaled by its peak's offset from
915 MHz, which costs no extra run, and ss_hot takes code 12 (19.66 dB).

## The input pair's current followed the supply
The bias replica's drain sat at its own VGS while the input device's drain sits at VDD less the
cascode's VGS, so at L = 0.13 um the pair ran 0.656 mA at ss_cold and 1.014 mA at ff_cold, and the
noise figure at ss_hot was the worst. A PMOS path whose current grows with VDD, PMOS strength and
cold now takes current from vbin, and the replica went from 5 to 3 um. The pair runs 0.85 to 1.05 mA
over the corners (bias row, extracted bias).

## The bias row lost its operating point at ss_cold
Once vbin was loaded by the gate resistors in the bias row, the operating point at ss_cold put vbn
at 6e11 V and the row failed. A .nodeset on iref and vbn holds it.

## Wake-up through the 30 kohm gate resistors was too slow
The input gates recharge through their bias resistors into about 12 pF, so the input current took
2.8 us to settle at tt and about 4 us at ss_cold, where rhigh is 1.47 times higher. The resistors
went to 15 kohm, which costs about 0.05 dB of noise figure at tt.

## Power-down leaked through single off devices
The bias's sink sat alone under the whole supply once its PMOS gate was parked at VDD (4.3 nA at tt),
and in the Q DAC the second inverter of a selected bit ran from vcas, so with vcas pulled down its
switch gate floated up on leakage (0.61 uA at code 10 and tt, against 0.37 uA). The bias sink got a
stacked switch (0.28 nA), and every DAC switch gate got its own pull-down.

## The outputs floated in power-down
With the followers' sinks off, OUTP and OUTN sat 0.1 to 0.2 V under VDD through about 200 kohm at tt
and 100 Mohm at ss_cold. Two 2u/0.13u PMOS on the Q DAC's pdb now hold them at VDD.

## The wake-up's supply current rang numerically
After the logic's first event the trapezoidal rule rang in the IP's supply current by 68 uA from
step to step, as wide as the 1% band, and a plain mean read -36 uA. The wake-up transient runs with
Gear integration and takes time-weighted means.

## Leakage was pinned on the wrong devices
The kit's PSP devices report their junction currents by the role a terminal takes, not by its place
in the card, and Magic writes the followers with drain and source swapped, so summing by position
gave out_buffer -0.19 uA. The power_down bench now counts each off device's channel current where it
leaves the supply side, and ranks the off devices whose source sits on a rail.

## The detector's threshold followed its resistor corner
The first one-stage preamp took its threshold step from 0.5 um rppd against 2 um loads, so the two
did not track over the resistor corners and the threshold ran from 44 to 91 mVpp at the tank
(schematic). The step and the loads are now the same 1u x 7u unit. A replica with both gates above
the bias raised it to 158 to 222 mVpp, since the rectified output grows as the square of the
amplitude, so the step is split plus and minus again.

## The detector preamp's pole sat at 2.49 GHz
With the coupling capacitors placed far from the preamp and its outputs on adjacent tracks, the
extracted preamp fell 3 dB at 2.49 GHz, under three times the carrier. The capacitors moved beside
the preamp's channel and a quiet track now runs between an and ap, which gives 2.79 GHz on the merged
netlist at tt, and 3.05 times the carrier.

## The detector's tail leaked when off
The unstacked 96 um tail leaked 2.7 uA at ff, 105 C and 1.08 V with its gate at VSS (schematic). A
stacked enable switch brings it to 0.58 uA.

## The search reported onset+2 at tt and ss_cold
At tt the onset lies at code 14.98 and the 15-to-16 carry adds only 0.023 mS of negative
conductance against 0.435 mS for the other steps. The detector's input pair is on only in TEST, and
there it loads each tank side with about 78 uS (53 uS and 34.5 fF, whose share through the coil's
resistance is about 25 uS), so in TEST codes 15 and 16 both lie below onset. On the transistors at
tt they die out after the kick with time constants of 0.30 and 0.45 us, and the search reports 17
for an onset of 15 by AC. The search bench had hidden this: it counted the kick's load on the tank
twice and left out the detector's, and the two nearly cancelled. The bench now drives the tank
through copies of the kick's currents and the model carries the detector's TEST load measured at
each corner, so it decays at 0.30 and 0.44 us where the transistors do. The miss is the design's,
at tt and ss_cold, and stays listed: the fix is the same tank load in both modes or a full step at
the carry.

## DET's start-up pulse reached the bench's load in one sample
The redrawn detector gives DET a pulse when TEST rises, while the logic is still in reset and ignores
it. In mismatch sample 8 at tt that pulse lasted from 45 to 237 ns, past the QCODE switch at 220 ns
from which the run two codes below onset reads DET, so test_below_detect_mismatch read 1 there (CI of
47acb59). The tank stayed under 7 mVpp and DET low from 237 ns on, through the load at 250 ns and the
whole watch. The row stays listed until the detector's start-up is shortened.

## The Q DAC's sinks returned to VSS through tap diffusion
Each sink row's VSS bar stopped 0.28 um short of the ring's Metal1, and VSS had no metal above
Metal1 in the block, so up to 5.9 mA at the top code returned through p+ tap diffusion at the row
ends. LVS passed it through the substrate. Every tap bar now joins the ring's Metal1, via stacks tie
each row to six 5 um Metal5 and TopMetal1 straps on a foot bar, and the port sits on TopMetal1. Each
layout script now checks that VSS is one piece on the metal and via layers alone.

## DC paths over the kit's current density
The tail spines, the DAC's tail lines, the core's tank rails and out_buffer's VSS (a 0.38 um Metal1
tap strip carrying 1.5 mA a side) were over the limits of the process specification's Maximum
Current Densities, up to 2.05 times, and the core's ta4 path dropped 54.9 mV by its table. Each was
widened or doubled on upper metal with via arrays, and every block's table is now within its limits.
The currents come from one operating point of the extracted blocks at QCODE 31 at every corner
(largest at ff_cold: 1.64 mA in ta4, 4.55 mA a tank side).

## Wider tail straps in the core raised the Q step at ff_cold
Straps of 1.3 um on Metal2 and Metal4 inside the Q cell's array brought the core's worst tail drop
to 2.7 mV, but the added tail and source capacitance moved the per-unit conductance of the groups
near onset apart, and the Q step at ff_cold rose to 0.067 against its limit of 0.065. Narrower
straps with short stubs gave 4.4 mV and 0.066 to 0.069. The array's wiring is kept as it was, the
spines outside it widen, and the core drops up to 9.2 mV (q_dac up to 5.4 mV). The tail-drop budget
stays listed until the array gets a new tail floorplan checked against the Q step.

## The bank's switches loaded tn more than tp
Every switch had its drains on tp and its sources on tn with an even number of gates, so tn owned
one more diffusion strip, 11 fF more than tp at code 0 on the schematic. The switches now have 3, 5,
9 and 17 gates, drains to the left and sources to the right, and tp and tn differ by 0.60 fF at code
0 and 0.10 fF at code 15 on the merged extraction at tt.

## A lossy tank coil runs the bank out at the slow corner
In the production screen's sweep of the tank coils' Q, the first row to fail is not the onset
window but the bank margin at ss_hot. A coil's series R looks like more inductance at resonance,
and the higher Q code turns on more Q-cell units with their capacitance, so the slow corner's
centre code falls from 2 to 1 at Q 6.56 and the bank saturates at Q 4.5. The test's pass window now
ends at code 19, which fails those dies at room temperature.

## Wider tank rails moved the slow corners off the bank
The core's tank rails, widened for their 4.55 mA, added about 35 fF a side and left the slow corners
one code from the end of the bank. The fixed MIMs are now 36.1 um a side, 89 fF less, and every
corner keeps two codes of bank margin.

## The macro's supplies shorted where straps crossed other wiring
The first drawing of the macro shorted VDD to VSS twice: the VDD straps' jumper stacks sat on the
VSS ring's side, and a strap crossed the routed logic, whose own TopMetal1 and TopMetal2 grid fills
its area. The stacks now sit inside each strap's end, and the low straps start east of the logic and
join its VSS stripe through TopVia2. Taps on q_dac's and bias's VDD bars also landed on gate strips
of other nets that run inside those bars, so only the bars' feet are tapped.

## The core's VSS reached the macro only through the substrate
LVS passed the first macro although the core's VSS ring touched no metal of the macro's grid,
because signoff's LVS joins p+ taps through the substrate. The core's ring is now joined on Metal2
to the DAC's ring, and a connectivity run on metal alone shows every block's supplies on the pins'
nets.

## Redrawn blocks broke the macro's wiring
The macro's script reads each block's outline and port labels, but its tracks assumed free metal
where the blocks, redrawn for current density, now have some. The digital pins shorted together
where q_dac's old west VSS stack, from Metal1 to TopMetal2, landed on their Metal3 columns once
q_dac grew. The supply straps above q_dac and their rail stacks crossed the grown core. The tail
drops on TopMetal1 landed on q_dac's new full-height VSS straps, the tail bands' Metal4 crossed the
core's own Metal4 tail straps and tank rows, and the gp, gn, sp and sn runs crossed the core's new
TopMetal1 tank rail. q_dac's VSS now leaves its TopMetal1 foot bar down the axis to the VSS ring,
the straps sit just above the core, the tails rise on Metal5 between the DAC's VSS straps, the
bands keep 0.6 um from the core's Metal4 rows, and the input runs hop the rail on TopMetal2. The
tail bands no longer share one height a pair, which leaves five tail pairs over their tolerance.

## Tail bands of different heights unbalanced tab and tbb
The macro's first tail bands on the core's spines had the heights that each spine left free, and
tab and tbb differed by 3.4 fF. Each pair now has one band height.

## The run above onset stopped before a slow tank had grown
The test bench stops the run two codes above onset 50 ns after DET rises, which had always left
the swing past 200 mVpp. On the redrawn blocks mismatch sample 8 at tt has a 15-to-16 carry of only
0.012 mS, so code 17 grows slowly: DET rose at 794 ns and the swing 50 ns later was 162 mVpp, and
test_above_swing_mismatch failed in the CI of d13ed88. The run now goes on to the end of its window
whenever the swing at the stop is still under 200 mVpp.

## Three of the kit's layout rules broken in layouts that signoff's DRC passed
Found on the drawn GDS by the kit's rules, outside signoff, whose DRC and the kit's own run_drc.py
reported none of them. The output buffer's vdd spine (0.98 um of Metal3) sat 0.22 um from the tank
spine, under the 0.24 um Mn.e asks beside a line wider than 0.39 um; it now keeps 0.25 um. The Q
DAC's cascode switches, 10 um tall, had a tie only below their source tracks and the control row's
n-well above, so their top right lay more than 20 um from any tie (LU.b); a p+ tie now crosses the
block over their gate tracks, tied to VSS on metal. The macro's 6 um TopMetal2 rings were 3 um
apart against the 5 um TM2.bR asks; they are now 5 um apart, and the macro grew by 8 um in x and
5.8 um in y. lna915/layout_rules.py checks the three rules in make test.
