* env_det: tank envelope detector with comparator, powered only in TEST
.subckt env_det tp tn en det vbn vdd vss

* Enable and local bias
xmeni_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter, light load
xmeni_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmpass vbe en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vbn near 0.5 V with its gate at vdd
xmoff vbe enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds every sink off when en is low

* Input coupling
xccp tp gp cap_cmim w=5.7u l=5.7u $ 50 fF, about 0.52 of the tank swing reaches the gate
xccn tn gn cap_cmim w=5.7u l=5.7u $ matches xccp
xrbp gp vb vss rhigh w=0.5u l=18.4u $ 50 kohm, far above the gate reactance at 915 MHz
xrbn gn vb vss rhigh w=0.5u l=18.4u $ matches xrbp

* Preamp, two stages
* About 2.6 from the tank to the rectifier gates at 915 MHz with the drawn wiring, which
* puts 9 to 15 fF on every node of the chain. Each pair is drawn ABBA from one-finger
* halves, so both sides of every finger are end diffusions.
xm1 an gp ts1 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ 75 uA, minimum length for gm per gate capacitance at 915 MHz
xm2 ap gn ts1 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ matches xm1
xrl1a vdd an1 vss rppd w=1u l=9.65u $ load unit, 2.67 kohm
xrl1b an1 an vss rppd w=1u l=9.65u $ load unit
xrl2a vdd ap1 vss rppd w=1u l=9.65u $ load unit
xrl2b ap1 ap vss rppd w=1u l=9.65u $ load unit
xmt1 ts1 vbe vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 6 bias units, 150 uA
xm3 bn ap ts2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ same as xm1, DC-coupled
xm4 bp an ts2 vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ matches xm3
xrl3a vdd bn1 vss rppd w=1u l=9.65u $ load unit
xrl3b bn1 bn vss rppd w=1u l=9.65u $ load unit
xrl4a vdd bp1 vss rppd w=1u l=9.65u $ load unit
xrl4b bp1 bp vss rppd w=1u l=9.65u $ load unit
xmt2 ts2 vbe vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ 6 bias units, 150 uA

* Gate bias
* A half-width replica of one preamp side at half its current sets vb at the output common mode.
xrr1 vdd rr1 vss rppd w=1u l=9.65u $ load unit
xrr2 rr1 rr2 vss rppd w=1u l=9.65u $ load unit
xrr3 rr2 rr3 vss rppd w=1u l=9.65u $ load unit
xrr4 rr3 vb vss rppd w=1u l=9.65u $ load unit, 10.7 kohm in all
xmrep vb vb vsr vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half of xm1
xmrs vsr vbe vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.5 bias units, 37.5 uA

* Rectifier coupling
* AC coupling drops the preamp's own offset, so only the split below sets the threshold.
xcrp bn rgn cap_cmim w=10u l=10u $ 150 fF against some 25 fF of rectifier gate and wiring, so 0.8 of bn reaches rgn
xcrn bp rgp cap_cmim w=10u l=10u $ matches xcrp
xrgn rgn vb vss rhigh w=0.5u l=36.8u $ 100 kohm, high-pass near 10 MHz
xrgp rgp vb vss rhigh w=0.5u l=36.8u $ matches xrgn

* Threshold reference
* The replica rectifier's gates sit near 40 mV above and 50 mV below vb, from the 5 uA source
* and sink through 7.3 kohm each. With the gain above, the threshold lands near 85 mVpp at the tank.
xrxp rpx vb vss rppd w=0.5u l=14u $ 7.3 kohm
xrxn vb rnx vss rppd w=0.5u l=14u $ matches xrxp
xmix rnx vbe vss vss sg13_lv_nmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 5 uA, the bias unit scaled to a fifth, long for matching
xmpx rpx pb vdd vdd sg13_lv_pmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 5 uA, the PMOS bias diode scaled to a fifth

* Rectifier and replica
xm5 vdd rgn hold vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ source-coupled peak follower
xm6 vdd rgp hold vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xm5
xmrt hold vbe vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half a bias unit, so the followers sit nearer weak inversion and the reference step grows
xch hold vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, ripple under 15 mV at 1.8 GHz
xm7 vdd rpx refn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of xm5
xm8 vdd rnx refn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of xm6
xmrr refn vbe vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmrt
xcr refn vss cap_cmim w=18.2u l=18.2u $ matches xch so both settle alike after enable

* Comparator
* The mirror and second-stage devices are 4u/2u, since their offset set most of the
* threshold's spread under mismatch when they were 1u/0.5u. The input pair is drawn
* ABBA from two-finger halves.
xmpbs pb vbe vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 bias unit into the PMOS diode
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS bias diode
xmpbu pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the PMOS bias at vdd when disabled
xmct tc pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 25 uA tail
xm9 cd hold tc tc sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u $ own well on tc, weak inversion for inputs at 0.3 to 0.7 V
xm10 co refn tc tc sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u $ matches xm9
xm11 cd cd vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror load
xm12 co cd vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm11
xmcoff co enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps xm13 off when disabled

* Second stage
xm13 out2 co vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of xm12, balances against xmld
xmld out2 pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of xmpb, 12.5 uA like the first-stage branch
xmoff2 out2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks out2 high, so det low, when disabled

* Schmitt trigger
* Its hysteresis, divided by the comparator gain, leaves well under 1 mV at the comparator input.
xmst1p sx out2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmst2p sy out2 sx vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stack
xmst2n sy out2 sz vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack
xmst1n sz out2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack
xmst3p sx sy vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the upper trip
xmst3n sz sy vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, sets the lower trip

* Output inverters
xmi1p db sy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small
xmi1n db sy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small
xmi2p det db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the synchroniser input
xmi2n det db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the synchroniser input

.ends env_det
