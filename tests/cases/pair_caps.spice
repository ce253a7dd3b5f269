* matched pairs of a made-up extraction: gp and gn differ by 0.4 fF, tp and tn by 3 fF
.subckt pairs gp gn sp sn tp tn vss
c1 gp vss 10f
c2 gn vss 10.4f
c3 sp vss 20f
c4 sn vss 20f
c5 tp vss 150f
c6 tn vss 147f
c7 tp tn 100f
.ends pairs
