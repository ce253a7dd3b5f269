* lna915 core: input pairs with cascodes, and the multi-tanh Q cell

* One doublet group of n unit doublets. Pair a has its wide device on tp, pair b on tn, so
* their tanh curves are offset in opposite directions and their sum stays flat with swing.
.subckt qcell_group tp tn ta tb vss n=1
.param ngs={2*n} wbig={4u*n} wsmall={2u*n}
.param fbig={wbig/ngs} fsmall={wsmall/ngs}
.param asb={fbig*(0.68u+(ngs-2)/2*0.38u)} adb={fbig*0.19u*ngs}
.param psb={2*(fbig*(2+(ngs-2)/2)+0.68u+(ngs-2)/2*0.38u)} pdb={(fbig+0.38u)*ngs}
.param ass={fsmall*(0.68u+(ngs-2)/2*0.38u)} ads={fsmall*0.19u*ngs}
.param pss={2*(fsmall*(2+(ngs-2)/2)+0.68u+(ngs-2)/2*0.38u)} pds={(fsmall+0.38u)*ngs}

* pair a
* 4u per unit against 2u: the 2:1 width ratio sets the two pairs' offsets
xma1 tp tn sa1 vss sg13_lv_nmos w={wbig} l=0.13u ng={ngs} as={asb} ad={adb} ps={psb} pd={pdb}
xma2 tn tp sa2 vss sg13_lv_nmos w={wsmall} l=0.13u ng={ngs} as={ass} ad={ads} ps={pss} pd={pds}
* 2.1 kohm per device in each unit widens the pair's linear range past its tanh
xra1 sa1 ta vss rppd w={0.5u*n} l=4u
xra2 sa2 ta vss rppd w={0.5u*n} l=4u

* pair b
xmb1 tp tn sb1 vss sg13_lv_nmos w={wsmall} l=0.13u ng={ngs} as={ass} ad={ads} ps={pss} pd={pds}
xmb2 tn tp sb2 vss sg13_lv_nmos w={wbig} l=0.13u ng={ngs} as={asb} ad={adb} ps={psb} pd={pdb}
xrb1 sb1 tb vss rppd w={0.5u*n} l=4u
xrb2 sb2 tb vss rppd w={0.5u*n} l=4u

* wire loads
xca1 sa1 vss cparasitic c={1f*n+1f}
xca2 sa2 vss cparasitic c={1f*n+1f}
xcb1 sb1 vss cparasitic c={1f*n+1f}
xcb2 sb2 vss cparasitic c={1f*n+1f}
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

* wire loads
xcwtp tp vss cparasitic c=40f
xcwtn tn vss cparasitic c=40f
xcwgp gp vss cparasitic c=10f
xcwgn gn vss cparasitic c=10f
xcwsp sp vss cparasitic c=10f
xcwsn sn vss cparasitic c=10f
xcwcp cp vss cparasitic c=8f
xcwcn cn vss cparasitic c=8f
.ends lna_core
