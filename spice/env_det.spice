* env_det: tank envelope detector with comparator, powered only in TEST
.subckt env_det tp tn en det vbn vdd vss

* Enable and local bias
xmeni_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter, light load
xmeni_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmpass vbe en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vbn near 0.5 V with its gate at vdd
xmoff vbe enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds every sink off when en is low

* Preamp
* One stage on the tank's own DC level. Each load is two rppd units in parallel, about 1 kohm,
* and with some 50 fF on each drain its pole sits near 3 GHz, so the gain at 915 MHz is gm times
* the load whatever the wiring adds. Pair and loads are drawn ABBA from halves.
xm1 an tp ts vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.24p ad=5.44p ps=39.12u pd=34.72u $ 300 uA, about 3 mS
xm2 ap tn ts vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.24p ad=5.44p ps=39.12u pd=34.72u $ matches xm1
xrl1a vdd an vss rppd w=1u l=7u $ load unit, about 1.9 kohm
xrl1b vdd an vss rppd w=1u l=7u $ load unit
xrl2a vdd ap vss rppd w=1u l=7u $ load unit
xrl2b vdd ap vss rppd w=1u l=7u $ load unit
xmts ts en tt vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.2p ad=2.56p ps=24.8u pd=20.48u $ stacked on the tail, so no device holds the supply alone when off
xmt tt vbe vss vss sg13_lv_nmos w=96u l=1u ng=24 as=16.32p ad=16.32p ps=110.04u pd=110.04u $ 24 bias units, 600 uA

* Rectifier bias
* A diode on a rppd drop sets vb, the rectifier's gate bias, about 0.4 V under vdd.
xrr1 vdd rr1 vss rppd w=1u l=9.65u $ load unit
xrr2 rr1 rr2 vss rppd w=1u l=9.65u $ load unit
xrr3 rr2 rr3 vss rppd w=1u l=9.65u $ load unit
xrr4 rr3 vb vss rppd w=1u l=9.65u $ load unit, 10.7 kohm in all
xmrep vb vb vsr vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ diode
xmrs vsr vbe vss vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.5 bias units, 37.5 uA

* Rectifier coupling
* AC coupling drops the preamp's own offset, so only the split below sets the threshold.
xcrp rgn an cap_cmim w=11.4u l=11.4u $ 200 fF against some 30 fF of rectifier gate and wiring, top plate on the rectifier side
xcrn rgp ap cap_cmim w=11.4u l=11.4u $ matches xcrp
xrgn rgn vb vss rhigh w=0.5u l=36.8u $ about 100 kohm, high-pass near 8 MHz
xrgp rgp vb vss rhigh w=0.5u l=36.8u $ matches xrgn

* Threshold reference
* The replica rectifier's gates sit four load units above and below vb, at about 5 uA, so the
* step and the preamp load are the same rppd unit. The upper step sets the threshold, and
* xmpx is a little wider than a fifth of xmpb, which centres the threshold in its window.
xrxp1 rpx rx1 vss rppd w=1u l=7u $ load unit
xrxp2 rx1 rx2 vss rppd w=1u l=7u $ load unit
xrxp3 rx2 rx3 vss rppd w=1u l=7u $ load unit
xrxp4 rx3 vb vss rppd w=1u l=7u $ load unit
xrxn1 vb rx4 vss rppd w=1u l=7u $ load unit
xrxn2 rx4 rx5 vss rppd w=1u l=7u $ load unit
xrxn3 rx5 rx6 vss rppd w=1u l=7u $ load unit
xrxn4 rx6 rnx vss rppd w=1u l=7u $ load unit
xmix rnx vbe vss vss sg13_lv_nmos w=3.2u l=4u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 5 uA, the bias unit scaled to a fifth, long for matching
xmpx rpx pb vdd vdd sg13_lv_pmos w=3.35u l=4u ng=1 as=1.139p ad=1.139p ps=7.38u pd=7.38u $ 4.4 uA at tt

* Rectifier and replica
* Followers of 16 um2 and tails of 8 um2 keep their offset near a millivolt.
xm5 vdd rgn hold vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ source-coupled peak follower
xm6 vdd rgp hold vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xm5
xmrt hold vbe vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about half a bias unit
xch hold vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, ripple under 15 mV at 1.8 GHz
xm7 vdd rpx refn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of xm5
xm8 vdd rnx refn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of xm6
xmrr refn vbe vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmrt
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
