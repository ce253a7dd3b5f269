* out_buffer testbench: gain, tank loading, bias and compression at 915 MHz
* header.spice holds the corner (kit sections, .temp, vdd), written by lna915.blocks
.include header.spice
.include out_buffer.spice

* Supply and bias
vdd vdd 0 {vdd}
vsup vdd vddb 0
ibias vdd vbn 25u
xmbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tank sides from VDD through 480 ohm
vsp sp vdd dc 0 ac 1 sin(0 0.01 915e6)
vsn sn vdd dc 0 ac 1 180 sin(0 -0.01 915e6)
rsp sp tp 480
rsn sn tn 480

xdut tp tn outp outn vbn vddb vddb 0 out_buffer
* the followers' well junctions, which the block's subcircuit leaves out
xisop outp vddb 0 isolbox w=15u l=11.5u
xison outn vddb 0 isolbox w=15u l=11.5u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set noaskquit
set noinit
let f0 = 915e6

* Bias point
op
let dc_current_ma = 1e3*i(vsup)
let out_dc_v = v(outp)
print dc_current_ma out_dc_v

* Small signal at 915 MHz
ac lin 1 915e6 915e6
let gain_diff = mag((v(outp)-v(outn))/(v(tp)-v(tn)))
let gain_side = mag(v(outp)/v(tp))
let yin = (v(sp)-v(tp))/480/v(tp)
let gin_us = real(yin)*1e6
let cin_ff = imag(yin)/(2*pi*f0)*1e15
print gain_diff gain_side gin_us cin_ff

* Compression: tone per side at the tank, fundamental over 8 cycles after 4
setplot const
let period = 1/f0
let tstart = 4*period
let tstop = 12*period
let tank_peak_v = vector(8)
let tank_peak_v[0] = 0.05
let tank_peak_v[1] = 0.1
let tank_peak_v[2] = 0.2
let tank_peak_v[3] = 0.3
let tank_peak_v[4] = 0.4
let tank_peak_v[5] = 0.5
let tank_peak_v[6] = 0.6
let tank_peak_v[7] = 0.7
let gain_fund = vector(8)
let outp_min_v = vector(8)
let k = 0
repeat 8
  let a = tank_peak_v[k]
  alter @vsp[sin] = [ 0 $&a 915e6 ]
  alter @vsn[sin] = [ 0 -$&a 915e6 ]
  tran 5p $&tstop
  let vo = v(outp)-v(outn)
  let vi = v(tp)-v(tn)
  let oc = vo*cos(2*pi*f0*time)
  let os = vo*sin(2*pi*f0*time)
  let ic = vi*cos(2*pi*f0*time)
  let is = vi*sin(2*pi*f0*time)
  meas tran occ integ oc from=$&tstart to=$&tstop
  meas tran oss integ os from=$&tstart to=$&tstop
  meas tran icc integ ic from=$&tstart to=$&tstop
  meas tran iss integ is from=$&tstart to=$&tstop
  meas tran vmin min v(outp) from=$&tstart to=$&tstop
  let gain_fund[k] = sqrt(occ^2+oss^2)/sqrt(icc^2+iss^2)
  let outp_min_v[k] = vmin
  destroy
  let k = k + 1
end
let gain_fund_50mv = gain_fund[0]
let gain_fund_100mv = gain_fund[1]
let gain_fund_200mv = gain_fund[2]
let gain_fund_300mv = gain_fund[3]
let gain_fund_400mv = gain_fund[4]
let gain_fund_500mv = gain_fund[5]
let gain_fund_600mv = gain_fund[6]
let gain_fund_700mv = gain_fund[7]
let outp_min_200mv_v = outp_min_v[2]
let outp_min_700mv_v = outp_min_v[7]
print gain_fund_50mv gain_fund_100mv gain_fund_200mv gain_fund_300mv
print gain_fund_400mv gain_fund_500mv gain_fund_600mv gain_fund_700mv
print outp_min_200mv_v outp_min_700mv_v

* 1-dB point from the first step below the small-signal gain less 1 dB
let target = gain_fund[0]*10^(-0.05)
let p1db_tank_peak_mv = 0
let k = 1
repeat 7
  if p1db_tank_peak_mv = 0
    if gain_fund[k] < target
      let frac = (gain_fund[k-1]-target)/(gain_fund[k-1]-gain_fund[k])
      let p1db_tank_peak_mv = 1e3*(tank_peak_v[k-1]+frac*(tank_peak_v[k]-tank_peak_v[k-1]))
    end
  end
  let k = k + 1
end
if p1db_tank_peak_mv = 0
  echo "ERROR: no 1-dB compression up to 0.7 V peak"
end
print p1db_tank_peak_mv
.endc
.end
