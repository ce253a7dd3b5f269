* lna915 tank capacitance: fixed MIM and the 4-bit binary bank

.subckt cap_bank tp tn f0 f1 f2 f3 vdd vss

* fixed tank capacitance
* 4 x 2.0 pF per side puts the typical centre of the whole extracted circuit near code 7, and
* the slow and fast corners two codes from the ends of the bank
xcfp0 tp vss cap_cmim w=36.1u l=36.1u $ fixed MIM split evenly per side
xcfp1 tp vss cap_cmim w=36.1u l=36.1u $ as xcfp0
xcfp2 tp vss cap_cmim w=36.1u l=36.1u $ as xcfp0
xcfp3 tp vss cap_cmim w=36.1u l=36.1u $ as xcfp0
xcfn0 tn vss cap_cmim w=36.1u l=36.1u $ as xcfp0
xcfn1 tn vss cap_cmim w=36.1u l=36.1u $ as xcfp0
xcfn2 tn vss cap_cmim w=36.1u l=36.1u $ as xcfp0
xcfn3 tn vss cap_cmim w=36.1u l=36.1u $ as xcfp0

* bit drivers
* fb is the inverted bit, which biases the switch's diffusions high when it is off, so that
* their junctions stay reversed under the tank's swing.
xni0 fb0 f0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum drive, the load is two resistors and a gate
xpi0 fb0 f0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for equal edges
xno0 fg0 fb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the switch gate, twice the first stage
xpo0 fg0 fb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS for equal edges
xni1 fb1 f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the switch it drives
xpi1 fb1 f1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
xno1 fg1 fb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the first stage
xpo1 fg1 fb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS
xni2 fb2 f2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ scaled with the switch it drives
xpi2 fb2 f2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS
xno2 fg2 fb2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the first stage
xpo2 fg2 fb2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ twice the NMOS
xni3 fb3 f3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ scaled with the switch it drives
xpi3 fb3 f3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS
xno3 fg3 fb3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the first stage
xpo3 fg3 fb3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice the NMOS

* bit 0, 0.18 pF per side
* 0.18 pF per side (0.9% of frequency); the switch sits between the sides, where
* the differential signal is nulled, so each side sees half its on resistance.
* 25u per LSB keeps each branch's Q above 60 at 915 MHz.
xcp0 tp xa0 cap_cmim w=10.95u l=10.95u $ 0.18 pF, the LSB
xsw0 xa0 fg0 xb0 vss sg13_lv_nmos w=24.99u l=0.13u ng=3 as=5.9976p ad=5.9976p ps=34.76u pd=34.76u $ 25u per LSB keeps each branch Q above 60, three gates so xa and xb own like strips
xcn0 tn xb0 cap_cmim w=10.95u l=10.95u $ mirror of xcp0
xra0 xa0 fb0 vss rhigh w=0.5u l=18u $ 49 kohm, 50 times the LSB branch reactance
xrb0 xb0 fb0 vss rhigh w=0.5u l=18u $ as xra0

* bit 1, 0.36 pF per side
xcp1 tp xa1 cap_cmim w=15.5u l=15.5u $ 0.36 pF
xsw1 xa1 fg1 xb1 vss sg13_lv_nmos w=50u l=0.13u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ twice bit 0
xcn1 tn xb1 cap_cmim w=15.5u l=15.5u $ mirror of xcp1
xra1 xa1 fb1 vss rhigh w=0.5u l=18u $ as xra0
xrb1 xb1 fb1 vss rhigh w=0.5u l=18u $ as xra0

* bit 2, 0.72 pF per side
xcp2 tp xa2 cap_cmim w=21.9u l=21.9u $ 0.72 pF
xsw2 xa2 fg2 xb2 vss sg13_lv_nmos w=99.99u l=0.13u ng=9 as=20.6646p ad=20.6646p ps=114.82u pd=114.82u $ twice bit 1
xcn2 tn xb2 cap_cmim w=21.9u l=21.9u $ mirror of xcp2
xra2 xa2 fb2 vss rhigh w=0.5u l=18u $ as xra0
xrb2 xb2 fb2 vss rhigh w=0.5u l=18u $ as xra0

* bit 3, 1.44 pF per side
xcp3 tp xa3 cap_cmim w=31.0u l=31.0u $ 1.44 pF
xsw3 xa3 fg3 xb3 vss sg13_lv_nmos w=199.92u l=0.13u ng=17 as=39.7488p ad=39.7488p ps=218.44u pd=218.44u $ twice bit 2
xcn3 tn xb3 cap_cmim w=31.0u l=31.0u $ mirror of xcp3
xra3 xa3 fb3 vss rhigh w=0.5u l=18u $ as xra0
xrb3 xb3 fb3 vss rhigh w=0.5u l=18u $ as xra0
.ends cap_bank
