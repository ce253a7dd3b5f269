* env_det: tank envelope detector with comparator, powered only in TEST
.subckt env_det tp tn en det vbn vdd vss

* Enable and local bias
xmeni_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter, light load
xmeni_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmpass vbe en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vbn near 0.5 V with its gate at vdd
xmoff vbe enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds every sink off when en is low

* Input coupling
xccp tp gp cap_cmim w=5.7u l=5.7u $ 50 fF, about 0.65 of the tank swing reaches the gate
xccn tn gn cap_cmim w=5.7u l=5.7u $ matches xccp
xrbp gp vb vss rhigh w=0.5u l=18.4u $ 50 kohm, far above the gate reactance at 915 MHz
xrbn gn vb vss rhigh w=0.5u l=18.4u $ matches xrbp

* Preamp
xm1 an gp ts vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA near weak inversion, short for a low Miller load
xm2 ap gn ts vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xm1
xrl1a vdd an1 vss rppd w=0.5u l=3.62u $ load unit, 2 kohm
xrl1b an1 an2 vss rppd w=0.5u l=3.62u $ load unit
xrl1c an2 an vss rppd w=0.5u l=3.62u $ load unit
xrl2a vdd ap1 vss rppd w=0.5u l=3.62u $ load unit
xrl2b ap1 ap2 vss rppd w=0.5u l=3.62u $ load unit
xrl2c ap2 ap vss rppd w=0.5u l=3.62u $ load unit
xmtail ts vbe vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 4 bias units, 100 uA

* Gate bias and threshold reference
* A half-current replica of one preamp side sets the gate bias vb at the output common mode.
* The bottom of its string is split so that vtap sits about 18 mV above vb.
xrr1 vdd rr1 vss rppd w=0.5u l=3.62u $ load unit
xrr2 rr1 rr2 vss rppd w=0.5u l=3.62u $ load unit
xrr3 rr2 rr3 vss rppd w=0.5u l=3.62u $ load unit
xrr4 rr3 rr4 vss rppd w=0.5u l=3.62u $ load unit
xrr5 rr4 rr5 vss rppd w=0.5u l=3.62u $ load unit
xrr6 rr5 vtap vss rppd w=0.5u l=2.22u $ 1.28 kohm, rest of the sixth unit
xrr7 vtap vb vss rppd w=0.5u l=1.13u $ 0.72 kohm, sets the threshold
xmrep vb vb vsr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half of xm1 at half its current
xmrs vsr vbe vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 bias unit

* Threshold preamp
* A copy of the preamp with vtap against vb on its gates gives the replica rectifier a DC input
* that has passed the same gain, so the threshold follows the gate offset rather than the gain.
xm3 rn vtap tr vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ copy of xm1
xm4 rp vb tr vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ copy of xm2
xrl3a vdd rn1 vss rppd w=0.5u l=3.62u $ load unit
xrl3b rn1 rn2 vss rppd w=0.5u l=3.62u $ load unit
xrl3c rn2 rn vss rppd w=0.5u l=3.62u $ load unit
xrl4a vdd rp1 vss rppd w=0.5u l=3.62u $ load unit
xrl4b rp1 rp2 vss rppd w=0.5u l=3.62u $ load unit
xrl4c rp2 rp vss rppd w=0.5u l=3.62u $ load unit
xmtailr tr vbe vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ copy of xmtail

* Rectifier and replica
xm5 vdd an hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion at 12 uA
xm6 vdd ap hold vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xm5
xmrt hold vbe vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 bias unit
xch hold vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, ripple near 15 mV at 1.8 GHz
xm7 vdd rn refn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of xm5
xm8 vdd rp refn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of xm6
xmrr refn vbe vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 bias unit
xcr refn vss cap_cmim w=18.2u l=18.2u $ matches xch so both settle alike after enable

* Comparator
xmpbs pb vbe vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 bias unit into the PMOS diode
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS bias diode
xmpbu pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the PMOS bias at vdd when disabled
xmct tc pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 25 uA tail
xm9 cd hold tc tc sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ own well on tc, weak inversion for inputs at 0.3 to 0.7 V
xm10 co refn tc tc sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xm9
xm11 cd cd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
xm12 co cd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm11
xmcoff co enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps xm13 off when disabled

* Second stage
xm13 out2 co vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of xm12, balances against xmld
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

* Wire loads
xcwtp tp vss cparasitic c=3f $ about 10 um
xcwtn tn vss cparasitic c=3f $ about 10 um
xcwgp gp vss cparasitic c=2f $ local wire
xcwgn gn vss cparasitic c=2f $ local wire
xcwap ap vss cparasitic c=3f $ about 10 um
xcwan an vss cparasitic c=3f $ about 10 um
xcwap1 ap1 vss cparasitic c=2f $ local wire
xcwap2 ap2 vss cparasitic c=2f $ local wire
xcwan1 an1 vss cparasitic c=2f $ local wire
xcwan2 an2 vss cparasitic c=2f $ local wire
xcwts ts vss cparasitic c=2f $ local wire
xcwvb vb vss cparasitic c=4f $ about 20 um
xcwvtap vtap vss cparasitic c=3f $ about 10 um
xcwrr1 rr1 vss cparasitic c=2f $ local wire
xcwrr2 rr2 vss cparasitic c=2f $ local wire
xcwrr3 rr3 vss cparasitic c=2f $ local wire
xcwrr4 rr4 vss cparasitic c=2f $ local wire
xcwrr5 rr5 vss cparasitic c=2f $ local wire
xcwrn rn vss cparasitic c=3f $ about 10 um
xcwrp rp vss cparasitic c=3f $ about 10 um
xcwrn1 rn1 vss cparasitic c=2f $ local wire
xcwrn2 rn2 vss cparasitic c=2f $ local wire
xcwrp1 rp1 vss cparasitic c=2f $ local wire
xcwrp2 rp2 vss cparasitic c=2f $ local wire
xcwtr tr vss cparasitic c=2f $ local wire
xcwvsr vsr vss cparasitic c=2f $ local wire
xcwhold hold vss cparasitic c=3f $ about 10 um
xcwrefn refn vss cparasitic c=3f $ about 10 um
xcwout2 out2 vss cparasitic c=2f $ local wire
xcwsx sx vss cparasitic c=1f $ stub inside the trigger
xcwsy sy vss cparasitic c=2f $ local wire
xcwsz sz vss cparasitic c=1f $ stub inside the trigger
xcwpb pb vss cparasitic c=3f $ about 10 um
xcwtc tc vss cparasitic c=2f $ local wire
xcwcd cd vss cparasitic c=2f $ local wire
xcwco co vss cparasitic c=2f $ local wire
xcwdb db vss cparasitic c=2f $ local wire
xcwdet det vss cparasitic c=3f $ about 10 um
xcwvbe vbe vss cparasitic c=6f $ about 40 um to every sink
xcwenb enb vss cparasitic c=3f $ about 10 um
.ends env_det
