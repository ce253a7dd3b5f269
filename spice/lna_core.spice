* lna915 core: input pairs with cascodes, and the multi-tanh Q cell

* One doublet group of n unit doublets. Pair a has its wide device on tp, pair b on tn, so
* their tanh curves are offset in opposite directions and their sum stays flat with swing.
.subckt qcell_group tp tn ta tb vss n=1
.param ngs={2*n} wbig={4.5u*n} wsmall={3u*n}
.param fbig={wbig/ngs} fsmall={wsmall/ngs}
.param asb={fbig*(0.68u+(ngs-2)/2*0.38u)} adb={fbig*0.19u*ngs}
.param psb={2*(fbig*(2+(ngs-2)/2)+0.68u+(ngs-2)/2*0.38u)} pdb={(fbig+0.38u)*ngs}
.param ass={fsmall*(0.68u+(ngs-2)/2*0.38u)} ads={fsmall*0.19u*ngs}
.param pss={2*(fsmall*(2+(ngs-2)/2)+0.68u+(ngs-2)/2*0.38u)} pds={(fsmall+0.38u)*ngs}

* pair a
* 84 uA through 2.85 kohm gives each pair 0.24 V of linear range, as much I R as the tail can
* spare at 1 V peak and ss_cold. The 4.5u and 3u devices run in moderate inversion, so they turn
* off softly. With this much degeneration the 1.5:1 ratio offsets the pairs only a little, and
* moves the flatness by a few tenths of a percent.
xma1 tp tn sa1 vss sg13_lv_nmos w={wbig} l=0.13u ng={ngs} as={asb} ad={adb} ps={psb} pd={pdb}
xma2 tn tp sa2 vss sg13_lv_nmos w={wsmall} l=0.13u ng={ngs} as={ass} ad={ads} ps={pss} pd={pds}
xra1 sa1 ta vss rppd w={0.5u*n} l=5.25u
xra2 sa2 ta vss rppd w={0.5u*n} l=5.25u

* pair b
xmb1 tp tn sb1 vss sg13_lv_nmos w={wsmall} l=0.13u ng={ngs} as={ass} ad={ads} ps={pss} pd={pds}
xmb2 tn tp sb2 vss sg13_lv_nmos w={wbig} l=0.13u ng={ngs} as={asb} ad={adb} ps={psb} pd={pdb}
xrb1 sb1 tb vss rppd w={0.5u*n} l=5.25u
xrb2 sb2 tb vss rppd w={0.5u*n} l=5.25u

.ends qcell_group

.subckt lna_core gp gn sp sn tp tn
+ tab tbb ta0 tb0 ta1 tb1 ta2 tb2 ta3 tb3 ta4 tb4 vdd vss

* input devices
* 80u at 0.8 mA: gm/Id near 13, gm about 10 mS per side
xm1p cp gp sp vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.08u pd=96.68u
xm1n cn gn sn vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.08u pd=96.68u

* cascodes
* same width as the input device so that the shared node stays short, gate at VDD
xm2p tp vdd cp vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.08u pd=96.68u
xm2n tn vdd cn vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.08u pd=96.68u

* Q cell
* 35 unit doublets in a 5 x 7 common-centroid array: the always-on base group of 4 and
* five binary groups, each tail pair fed by the DAC. Only the centre of an odd-by-odd
* array is symmetric about both axes, so the one-unit LSB sits there and the base takes
* two of the remaining symmetric pairs.
xqb tp tn tab tbb vss qcell_group n=4
xq0 tp tn ta0 tb0 vss qcell_group n=1
xq1 tp tn ta1 tb1 vss qcell_group n=2
xq2 tp tn ta2 tb2 vss qcell_group n=4
xq3 tp tn ta3 tb3 vss qcell_group n=8
xq4 tp tn ta4 tb4 vss qcell_group n=16
.ends lna_core
