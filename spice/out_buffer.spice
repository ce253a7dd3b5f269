* out_buffer: NMOS source followers from the tank to the 0.5 pF output loads
.subckt out_buffer tp tn outp outn vbn vdd vss

* Followers
* Each follower sits in its own isolated p-well tied to its source, because with the
* body on vss the body effect alone holds the gain near 0.81. The isolbox instance is
* the junction of that well to the deep n-well (on vdd), and it loads the output.
xmfp vdd tp outp outp sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ wide enough for gm near 20 mS at 1.4 mA, Cin stays near 65 fF
xmfn vdd tn outn outn sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ matches xmfp
xisop outp vdd vss isolbox w=15u l=11.5u $ well around 12 fingers of 10 um plus tap and ring
xison outn vdd vss isolbox w=15u l=11.5u $ matches xisop

* Sinks on vbn
xmsp outp vbn vss vss sg13_lv_nmos w=208u l=1u ng=52 as=40.72p ad=39.52p ps=236.4u pd=227.8u $ 52 bias units of 4u/1u, 1.4 mA
xmsn outn vbn vss vss sg13_lv_nmos w=208u l=1u ng=52 as=40.72p ad=39.52p ps=236.4u pd=227.8u $ matches xmsp

* Wire loads
xcwtp tp vss cparasitic c=4f $ 20 um gate feed
xcwtn tn vss cparasitic c=4f $ 20 um gate feed
xcwop outp vss cparasitic c=7f $ 50 um to the output pin
xcwon outn vss cparasitic c=7f $ 50 um to the output pin
.ends out_buffer
