# lna915 datasheet

lna915 is a 915 MHz bandpass LNA for the 902 to 928 MHz band, on IHP SG13G2 sg13_lv devices at 1.08
to 1.32 V and -40 to 105 C. Its channel is selected at RF by an LC tank whose loss is cancelled in
part by a negative-gm cell, so each die is trimmed once with two static codes: FCODE centres the
tank and QCODE sets its Q. An oscillation test mode reports the Q code at which the tank starts to
oscillate, which screens each die's tank quality on a production tester.

The figures in this edition of the datasheet come from the first landing's schematic run (kit
devices with junction areas and estimated wire loads), before the Q cell was made linear and the
core was drawn. The current figures, with the core extracted, are in the README's results table;
this datasheet is to be remade from them.

## Operation

The amplifier is an inductively degenerated cascode per side. Its input network (DC block, Lg, the
device's padded gate capacitance and Ls) matches the 100 ohm differential port, and its drain
current drives the tank at tp and tn. Each tank side is 3.0 nH (Q 8) to VDD with fixed MIM, the MIM
bank and the devices' own capacitance, about 10 pF in all. The Q cell across the tank is built from
unit doublets, each two cross-coupled NMOS pairs of 1.5:1 width ratio with source degeneration. Their
offset tanh curves add, so the negative gm holds with swing. An always-on base group of 4 units and
binary groups of 1 to 16 units, whose tails the Q DAC switches, set the negative conductance in steps
of about 0.3 mS per side. Source followers in isolated p-wells drive the 0.5 pF mixer load.

| Quantity | Typical | Run |
|---|---|---|
| Trimmed codes | FCODE 6, QCODE 6, onset at QCODE 13 | rf, tt |
| Voltage gain at 915 MHz | 23.5 dB | rf, tt |
| 3-dB bandwidth | 31.4 MHz | rf, tt |
| S11, 902 to 928 MHz | -25 dB or lower | rf, tt |
| Noise figure at 915 MHz | 4.5 dB | rf, tt |
| Supply current, normal mode | 6.4 mA (7.7 mW) | main, tt |
| Negative gm step per Q code | 0.31 mS per side | rf, tt |

The response at tt is in response_tt.png. The figures above come from the rf and main benches of
the whole sign-off run. The detector's threshold, from a block run of env_det at tt, is about
98 mVpp differential at the tank (88 mVpp at the output).

## Trim

The trim runs on each die's own AC response, in this order:

1. At QCODE 0, pick the FCODE whose peak lies nearest 915 MHz.
2. Find the onset, the lowest QCODE at which the real part of the tank's differential admittance
   at resonance is negative.
3. Among codes at least four below onset, pick the QCODE whose 3-dB bandwidth lies in 30 to
   38 MHz with the best margin on gain, or the nearest to that window.
4. Centre again at that QCODE, find the onset again at the final FCODE, and lower QCODE until it is
   at least four codes below onset.

The trim stops with an error when no legal code gives a bandwidth of 45 MHz or less, or when the
centre code saturates with the peak more than 4.1 MHz off. The search is lna915.trim.

## Production test

The test checks that the tank of each die starts to oscillate at the expected Q code.

1. Apply the die's trimmed FCODE, and a start QCODE at least three codes below its expected onset
   (the trimmed QCODE serves, since it lies at least four below). A start code already past onset
   would be reported as the onset.
2. Run CLK at 10 MHz and raise TEST. The logic synchronises the release of its reset in two
   clocks and loads QCODE on the next one.
3. Each step applies the code, waits 4 clocks, kicks the tank for one clock, and watches the
   detector for 24 clocks from the kick, so a step takes 28 clocks (2.8 us).
4. When the detector asserts, DONE rises and SDO shifts out {found, code[4:0]}, MSB first, one bit
   per clock. A search from code 0 ends within 93 us. After code 31 with no detection, DONE rises
   with found at 0.
5. The die passes when found is 1 and the code lies within the window set for the product.
   Lowering TEST returns QSEL to QCODE at once.

At tt the output reaches 595 mVpp within 1 us of the code step two codes above onset, and the
detector asserts. Two codes below onset the output stays under 6.8 mVpp after the kick, whose own
ring is 6.6 mVpp. These come from the test bench at tt in the whole sign-off run. test_mode_tt.png shows both runs.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | RF input, 100 ohm differential, DC-blocked on chip |
| OUTP, OUTN | output | RF output for 0.5 pF per side |
| IREF | input | 50 uA reference current, sunk by the block |
| CLK | input | test clock, 10 MHz |
| FCODE[3:0] | input | centre-frequency code, static |
| QCODE[4:0] | input | Q code, and start code of the search in TEST |
| TEST | input | oscillation test mode |
| SDO, DONE | output | serial result and end of search |
| VDD, VSS | supply | 1.08 to 1.32 V |
