* lna915 Q DAC: tail sinks of the Q cell's doublet groups, switched by QSEL

.subckt q_dac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn pd pdb vdd vss

* local references
* A 25 uA copy of vbn feeds two PMOS mirrors: one into the sinks' reference, one into the
* cascode bias. The reference has its own cascode at vcas, so that its sink sits at the
* same drain voltage as the tail sinks and the ratio holds at every corner.
xmr pr vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr pr pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xpq vbq pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.12p ad=1.52p ps=13.06u pd=8.76u
xcq vbq vcas dq vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* 24u/1u at 25 uA: the sinks run in weak inversion, 0.11 to 0.17 V saturation voltage
xdq dq vbq vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xpc vcas pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.12p ad=1.52p ps=13.06u pd=8.76u
* vcas puts the sinks' drains at 0.17 V cold and 0.22 V hot, following their saturation voltage:
* a 2u/0.5u diode, whose drop rises with temperature, over 13.5 um of rppd (7.2 kohm)
xdc vcas vcas xc vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrc xc vss vss rppd w=0.5u l=13.5u

* power-down
* pdb also holds the buffer's outputs at VDD.
* pr is parked at VDD and vbq and vcas at VSS, so the 5600 um of sinks sit off under switches
* that are off too, and no leakage of the reference is mirrored up by the DAC's ratio.
xpdn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspr pr pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbq vbq pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 48 pF of sink gates in about 10 ns
xscas vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* With vcas at VSS the second inverter of a selected bit is off at both ends, so its switch gate
* would float up on leakage and open the switch over its sink.
xsg0 g0 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg1 g1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg2 g2 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg3 g3 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsg4 g4 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit drivers
* The second inverter of each bit runs from vcas, so that an on switch is also its
* group's cascode. The sinks alone lose several percent of current as the tail moves.
xin0 sb0 s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip0 sb0 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon0 g0 sb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop0 g0 sb0 vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 sb1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1 sb1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon1 g1 sb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop1 g1 sb1 vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 sb2 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xip2 sb2 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon2 g2 sb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xop2 g2 sb2 vcas vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin3 sb3 s3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xip3 sb3 s3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xon3 g3 sb3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xop3 g3 sb3 vcas vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xin4 sb4 s4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xip4 sb4 s4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xon4 g4 sb4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xop4 g4 sb4 vcas vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* base group, 4 units, always on
* Each unit tail of 84 uA is a 40u/0.13u cascode switch over an 80u/1u sink.
xswab tab vcas dab vss sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xskab dab vbq vss vss sg13_lv_nmos w=320u l=1u ng=80 as=65.6p ad=60.8p ps=384.8u pd=350.4u
xswbb tbb vcas dbb vss sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xskbb dbb vbq vss vss sg13_lv_nmos w=320u l=1u ng=80 as=65.6p ad=60.8p ps=384.8u pd=350.4u
* bit 0, 1 unit
xswa0 ta0 g0 da0 vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xska0 da0 vbq vss vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xswb0 tb0 g0 db0 vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xskb0 db0 vbq vss vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
* bit 1, 2 units
xswa1 ta1 g1 da1 vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xska1 da1 vbq vss vss sg13_lv_nmos w=160u l=1u ng=40 as=32.8p ad=30.4p ps=192.4u pd=175.2u
xswb1 tb1 g1 db1 vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xskb1 db1 vbq vss vss sg13_lv_nmos w=160u l=1u ng=40 as=32.8p ad=30.4p ps=192.4u pd=175.2u
* bit 2, 4 units
xswa2 ta2 g2 da2 vss sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xska2 da2 vbq vss vss sg13_lv_nmos w=320u l=1u ng=80 as=65.6p ad=60.8p ps=384.8u pd=350.4u
xswb2 tb2 g2 db2 vss sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xskb2 db2 vbq vss vss sg13_lv_nmos w=320u l=1u ng=80 as=65.6p ad=60.8p ps=384.8u pd=350.4u
* bit 3, 8 units
xswa3 ta3 g3 da3 vss sg13_lv_nmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u
xska3 da3 vbq vss vss sg13_lv_nmos w=640u l=1u ng=160 as=131.2p ad=121.6p ps=769.6u pd=700.8u
xswb3 tb3 g3 db3 vss sg13_lv_nmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u
xskb3 db3 vbq vss vss sg13_lv_nmos w=640u l=1u ng=160 as=131.2p ad=121.6p ps=769.6u pd=700.8u
* bit 4, 16 units
xswa4 ta4 g4 da4 vss sg13_lv_nmos w=640u l=0.13u ng=64 as=124.6p ad=121.6p ps=684.92u pd=664.32u
xska4 da4 vbq vss vss sg13_lv_nmos w=1280u l=1u ng=320 as=262.4p ad=243.2p ps=1539.2u pd=1401.6u
xswb4 tb4 g4 db4 vss sg13_lv_nmos w=640u l=0.13u ng=64 as=124.6p ad=121.6p ps=684.92u pd=664.32u
xskb4 db4 vbq vss vss sg13_lv_nmos w=1280u l=1u ng=320 as=262.4p ad=243.2p ps=1539.2u pd=1401.6u

.ends q_dac
