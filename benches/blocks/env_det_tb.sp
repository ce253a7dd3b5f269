* env_det testbench: threshold, assert time and enable with 915 MHz tone bursts
* header.spice holds the corner (kit sections, .temp, vdd), written by lna915.blocks
.include header.spice
.include env_det.spice

* Supply and bias
vdd vdd 0 {vdd}
vsup vdd vddb 0
ibias vdd vbn 25u
xmbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tank sides from VDD through 480 ohm, tone from 30 ns
vsp sp vdd dc 0 ac 1 sin(0 0.05 915e6 30n)
vsn sn vdd dc 0 ac 1 180 sin(0 -0.05 915e6 100n)
rsp sp tp 480
rsn sn tn 480

* TEST as a logic level with 100 ps edges
ven ensrc 0 dc {vdd}
ren ensrc en 100

xdut tp tn en det vbn vddb 0 env_det

.control
set num_threads=1
set noaskquit
set noinit
option method=gear

* Load on each tank side
ac lin 1 915e6 915e6
let yin = (v(sp)-v(tp))/480/v(tp)
let cin_ff = 1e15*imag(yin)/(2*pi*915e6)
let gin_us = 1e6*real(yin)
let tank_ratio = mag((v(tp)-v(tn))/(v(sp)-v(sn)))
print cin_ff gin_us tank_ratio
save det vsup#branch

setplot const
let tank_ratio = ac1.tank_ratio
let vhalf = @vdd[dc]/2
let tone = 30e-9

* Bursts, differential peak-to-peak at the source
let levels = vector(6)
let levels[0] = 20
let levels[1] = 50
let levels[2] = 80
let levels[3] = 120
let levels[4] = 200
let levels[5] = 300
let asserted = 0*vector(6)
let t_assert_ns = 0*vector(6)
let idle_high = 0
let i_test_ua = 0
let det_20mvpp_1us_max_mv = 0
let k = 0
repeat 6
  let a = levels[k]/4000
  let tstop = tone + 300e-9
  if k = 0
    let tstop = tone + 1000e-9
  end
  alter @vsp[sin] = [ 0 $&a 915e6 $&tone ]
  alter @vsn[sin] = [ 0 -$&a 915e6 $&tone ]
  tran 10p $&tstop 0 40p

  * det high before the tone means a detector that asserts on no signal
  meas tran detidle max v(det) from=10n to=$&tone
  if detidle > vhalf
    let idle_high = 1
  end
  meas tran detmax max v(det) from=$&tone to=$&tstop
  if detmax > vhalf
    let asserted[k] = 1
    let t_assert_ns[k] = 0
    if detidle < vhalf
      meas tran tcross when v(det)=$&vhalf rise=1 from=$&tone
      let t_assert_ns[k] = 1e9*(tcross-tone)
    end
  end
  if k = 0
    meas tran iavg avg i(vsup) from=10n to=$&tone
    let i_test_ua = 1e6*iavg
    let det_20mvpp_1us_max_mv = 1e3*detmax
  end
  destroy
  setplot const
  let k = k + 1
end
let asserted_20mvpp = asserted[0]
let asserted_50mvpp = asserted[1]
let asserted_80mvpp = asserted[2]
let asserted_120mvpp = asserted[3]
let asserted_200mvpp = asserted[4]
let asserted_300mvpp = asserted[5]
let t_assert_200mvpp_ns = t_assert_ns[4]
print asserted_20mvpp asserted_50mvpp asserted_80mvpp asserted_120mvpp asserted_200mvpp asserted_300mvpp
print t_assert_200mvpp_ns idle_high i_test_ua det_20mvpp_1us_max_mv

* Threshold by bisection between the bracketing burst levels
let level_lo = 0
let level_hi = 0
let k = 0
repeat 6
  if asserted[k] = 0
    let level_lo = levels[k]
  end
  if level_hi = 0
    if asserted[k] = 1
      let level_hi = levels[k]
    end
  end
  let k = k + 1
end
if level_hi = 0
  echo "ERROR: no burst level up to 300 mVpp asserts det"
end
if level_hi > 0
  repeat 4
    let level_mid = (level_lo+level_hi)/2
    let a = level_mid/4000
    let tstop = tone + 300e-9
    alter @vsp[sin] = [ 0 $&a 915e6 $&tone ]
    alter @vsn[sin] = [ 0 -$&a 915e6 $&tone ]
    tran 10p $&tstop 0 40p
    meas tran detmax max v(det) from=$&tone to=$&tstop
    if detmax > vhalf
      let level_hi = level_mid
    else
      let level_lo = level_mid
    end
    destroy
    setplot const
  end

  * The AC ratio from source to tank, near 0.99, turns the source level into the tank swing
  let threshold_mvpp = level_hi
  let threshold_tank_mvpp = level_hi*tank_ratio
  print level_lo threshold_mvpp threshold_tank_mvpp
end

* TEST low: 200 mVpp tone, det and supply current
alter @ven[dc] = 0
let a = 0.05
alter @vsp[sin] = [ 0 $&a 915e6 $&tone ]
alter @vsn[sin] = [ 0 -$&a 915e6 $&tone ]
tran 10p 200n 0 40p
meas tran detoff max v(det) from=0 to=200n
meas tran ioff avg i(vsup) from=10n to=200n
let det_off_max_mv = 1e3*detoff
let i_off_na = 1e9*ioff
print det_off_max_mv i_off_na
.endc
.end
