* lna915 tank capacitance: fixed MIM and the 4-bit binary bank

.subckt cap_bank tp tn f0 f1 f2 f3 vdd vss

* fixed tank capacitance
* 4 x 1.98 pF per side, which puts the typical centre near code 6
xcfp0 tp vss cap_cmim w=35.9u l=35.9u
xcfp1 tp vss cap_cmim w=35.9u l=35.9u
xcfp2 tp vss cap_cmim w=35.9u l=35.9u
xcfp3 tp vss cap_cmim w=35.9u l=35.9u
xcfn0 tn vss cap_cmim w=35.9u l=35.9u
xcfn1 tn vss cap_cmim w=35.9u l=35.9u
xcfn2 tn vss cap_cmim w=35.9u l=35.9u
xcfn3 tn vss cap_cmim w=35.9u l=35.9u

* bit drivers
* fb is the inverted bit, which biases the switch's diffusions high when it is off, so that
* their junctions stay reversed under the tank's swing.
xni0 fb0 f0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi0 fb0 f0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno0 fg0 fb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo0 fg0 fb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xni1 fb1 f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi1 fb1 f1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xno1 fg1 fb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo1 fg1 fb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xni2 fb2 f2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpi2 fb2 f2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xno2 fg2 fb2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpo2 fg2 fb2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xni3 fb3 f3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpi3 fb3 f3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xno3 fg3 fb3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpo3 fg3 fb3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* bit 0, 0.18 pF per side
* 0.18 pF per side (0.9% of frequency); the switch sits between the sides, where
* the differential signal is nulled, so each side sees half its on resistance.
* 25u per LSB keeps each branch's Q above 60 at 915 MHz.
xcp0 tp xa0 cap_cmim w=10.95u l=10.95u
xsw0 xa0 fg0 xb0 vss sg13_lv_nmos w=25u l=0.13u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
xcn0 tn xb0 cap_cmim w=10.95u l=10.95u
xra0 xa0 fb0 vss rhigh w=0.5u l=18u
xrb0 xb0 fb0 vss rhigh w=0.5u l=18u

* bit 1, 0.36 pF per side
xcp1 tp xa1 cap_cmim w=15.5u l=15.5u
xsw1 xa1 fg1 xb1 vss sg13_lv_nmos w=50u l=0.13u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xcn1 tn xb1 cap_cmim w=15.5u l=15.5u
xra1 xa1 fb1 vss rhigh w=0.5u l=18u
xrb1 xb1 fb1 vss rhigh w=0.5u l=18u

* bit 2, 0.72 pF per side
xcp2 tp xa2 cap_cmim w=21.9u l=21.9u
xsw2 xa2 fg2 xb2 vss sg13_lv_nmos w=100u l=0.13u ng=8 as=22.75p ad=19p ps=128.6u pd=103u
xcn2 tn xb2 cap_cmim w=21.9u l=21.9u
xra2 xa2 fb2 vss rhigh w=0.5u l=18u
xrb2 xb2 fb2 vss rhigh w=0.5u l=18u

* bit 3, 1.44 pF per side
xcp3 tp xa3 cap_cmim w=31.0u l=31.0u
xsw3 xa3 fg3 xb3 vss sg13_lv_nmos w=200u l=0.13u ng=16 as=41.75p ad=38p ps=231.7u pd=206.1u
xcn3 tn xb3 cap_cmim w=31.0u l=31.0u
xra3 xa3 fb3 vss rhigh w=0.5u l=18u
xrb3 xb3 fb3 vss rhigh w=0.5u l=18u

* wire loads
xcwp tp vss cparasitic c=30f
xcwn tn vss cparasitic c=30f
xcwa0 xa0 vss cparasitic c=3f
xcwb0 xb0 vss cparasitic c=3f
xcwg0 fg0 vss cparasitic c=4f
xcwa1 xa1 vss cparasitic c=5f
xcwb1 xb1 vss cparasitic c=5f
xcwg1 fg1 vss cparasitic c=4f
xcwa2 xa2 vss cparasitic c=7f
xcwb2 xb2 vss cparasitic c=7f
xcwg2 fg2 vss cparasitic c=4f
xcwa3 xa3 vss cparasitic c=9f
xcwb3 xb3 vss cparasitic c=9f
xcwg3 fg3 vss cparasitic c=4f
.ends cap_bank
