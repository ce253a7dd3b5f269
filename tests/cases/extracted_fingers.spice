* two fingers of one device, one written source-first, a shorted dummy and two unit resistors
.subckt cell d g s t vss
X0 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X4 s t vss rppd l=4u w=0.5u b=0
X5 t s vss rppd l=4u w=0.5u b=0
X6 vss vss vss rppd l=4u w=0.5u b=0
Cw0 d g 1.5e-15
Cw1 g d 0.5e-15
Cw2 s vss 3f
Rfloat0 net_1 0 1e15
.ends cell
