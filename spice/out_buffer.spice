* out_buffer: NMOS source followers from the tank to the 0.5 pF output loads
.subckt out_buffer tp tn outp outn vbn pdb vdd vss

* Followers
* Each follower sits in its own isolated p-well tied to its source, because with the
* body on vss the body effect alone holds the gain near 0.81. The well's junction to the
* deep n-well (the kit's isolbox, w=15u l=11.5u, outp or outn to vdd and vss) loads the
* output and costs about 0.007 of gain. It is drawn, but it is not an instance here,
* because signoff's LVS cannot read an isolbox and Magic does not extract one. Benches
* and the level above add it at outp and outn.
xmfp vdd tp outp outp sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ wide enough for gm near 20 mS at 1.4 mA, Cin stays near 65 fF
xmfn vdd tn outn outn sg13_lv_nmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ matches xmfp

* Sinks on vbn
* Each sink is drawn as four pieces of 13 fingers, so the areas are those of four odd pieces.
xmsp outp vbn vss vss sg13_lv_nmos w=208u l=1u ng=52 as=41.92p ad=41.92p ps=244.96u pd=244.96u $ 52 bias units of 4u/1u, 1.4 mA
xmsn outn vbn vss vss sg13_lv_nmos w=208u l=1u ng=52 as=41.92p ad=41.92p ps=244.96u pd=244.96u $ matches xmsp

* Power-down
* With the sinks off in PD, the followers (gate and drain at VDD) would leave the outputs
* wherever leakage puts them, from 0.1 to 0.2 V under VDD, so a PMOS holds each at VDD.
xmhp outp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries only the sink's leakage, 6 uA at ff, 105 C
xmhn outn pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmhp

.ends out_buffer
