* lna915 Q DAC: tail sinks of the Q cell's doublet groups, switched by QSEL

.subckt q_dac tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 s0 s1 s2 s3 s4 vbn vdd vss

* bit drivers
* Each switch gate is driven again from VDD so that its on resistance follows the supply, not the logic's driver.
xin0 sb0 s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip0 sb0 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon0 g0 sb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop0 g0 sb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 sb1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1 sb1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon1 g1 sb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop1 g1 sb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 sb2 s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xip2 sb2 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon2 g2 sb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xop2 g2 sb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin3 sb3 s3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xip3 sb3 s3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xon3 g3 sb3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xop3 g3 sb3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xin4 sb4 s4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xip4 sb4 s4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xon4 g4 sb4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xop4 g4 sb4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* base group, always on
* The switch is kept, gate at VDD, so that its drop matches the switched groups.
xswab tab vdd dab vss sg13_lv_nmos w=22u l=0.13u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
xskab dab vbn vss vss sg13_lv_nmos w=88u l=1u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
xswbb tbb vdd dbb vss sg13_lv_nmos w=22u l=0.13u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
xskbb dbb vbn vss vss sg13_lv_nmos w=88u l=1u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
* bit 0, 1 unit
* Each unit tail of 50 uA is a 2u switch over two 4u/1u bias units.
xswa0 ta0 g0 da0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xska0 da0 vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xswb0 tb0 g0 db0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xskb0 db0 vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* bit 1, 2 units
xswa1 ta1 g1 da1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xska1 da1 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xswb1 tb1 g1 db1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xskb1 db1 vbn vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* bit 2, 4 units
xswa2 ta2 g2 da2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xska2 da2 vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xswb2 tb2 g2 db2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xskb2 db2 vbn vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* bit 3, 8 units
xswa3 ta3 g3 da3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xska3 da3 vbn vss vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xswb3 tb3 g3 db3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xskb3 db3 vbn vss vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
* bit 4, 16 units
xswa4 ta4 g4 da4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xska4 da4 vbn vss vss sg13_lv_nmos w=128u l=1u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xswb4 tb4 g4 db4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xskb4 db4 vbn vss vss sg13_lv_nmos w=128u l=1u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u

* wire loads
xcwab dab vss cparasitic c=13f
xcwbb dbb vss cparasitic c=13f
xcwa0 da0 vss cparasitic c=3f
xcwb0 db0 vss cparasitic c=3f
xcwa1 da1 vss cparasitic c=4f
xcwb1 db1 vss cparasitic c=4f
xcwa2 da2 vss cparasitic c=6f
xcwb2 db2 vss cparasitic c=6f
xcwa3 da3 vss cparasitic c=10f
xcwb3 db3 vss cparasitic c=10f
xcwa4 da4 vss cparasitic c=18f
xcwb4 db4 vss cparasitic c=18f
xcg0 g0 vss cparasitic c=3f
xcg1 g1 vss cparasitic c=4f
xcg2 g2 vss cparasitic c=5f
xcg3 g3 vss cparasitic c=6f
xcg4 g4 vss cparasitic c=7f
.ends q_dac
