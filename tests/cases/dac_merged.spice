* a Q DAC as the merge writes it: devices renamed, drain and source in net order
.subckt q_dac tab tbb ta0 tb0 vbn vdd vss
xm0 dab vbq vss vss sg13_lv_nmos w=320u l=1u ng=80
xm1 dab vcas tab vss sg13_lv_nmos w=160u l=0.13u ng=16
xm2 da0 g0 ta0 vss sg13_lv_nmos w=40u l=0.13u ng=4
xm3 da0 vbq vss vss sg13_lv_nmos w=80u l=1u ng=20
xm4 vbq pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xm5 dq vbq vss vss sg13_lv_nmos w=24u l=1u ng=6
.ends q_dac
