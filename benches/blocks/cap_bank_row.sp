* cap_bank row: largest frequency step per code of a 3 nH tank at 915 MHz, and the bank's capacitance per side

vsupply vdd 0 {vdd}

* FCODE pins from the logic through about 1 kohm
.param code=0
vf3 fp3 0 {vdd*floor(code/8)}
vf2 fp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vf1 fp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vf0 fp0 0 {vdd*(code-2*floor(code/2))}
rf3 fp3 f3 1k
rf2 fp2 f2 1k
rf1 fp1 f1 1k
rf0 fp0 f0 1k

xdut tp tn f0 f1 f2 f3 vdd 0 cap_bank

* Tank inductors of spice/inductors.spice, 3.0 nH at Q 8. The 2 pF a side stands for the core,
* buffer, detector and their wiring, so that the tank sits near 915 MHz at mid code.
ltp vdd xtp 3.0n
rtp xtp tp 2.16
ltn vdd xtn 3.0n
rtn xtn tn 2.16
crp tp 0 2p
crn tn 0 2p
itank tn tp dc 0 ac 1

* bank alone, for its capacitance per side
xalone ap an f0 f1 f2 f3 vdd 0 cap_bank
vap ap vdd dc 0 ac 0.5
van an vdd dc 0 ac -0.5

.control
set num_threads=1
set noaskquit
let fpeak = vector(16)
let cside = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 681 740meg 1080meg
  let ydiff = 1/(v(tp)-v(tn))
  let bdiff = imag(ydiff)
  meas ac fres when bdiff=0 cross=1
  let fpeak[k] = fres
  ac lin 1 915meg 915meg
  let cside[k] = 2*imag(-i(vap)+i(van))/2/(2*pi*915e6)
  let k = k + 1
end

* Each step is carried to 915 MHz, where the trim centres the peak, as a step scales with f^3
* for a given change of capacitance.
let steps = vector(15)
let k = 0
while k < 15
  let fmid = sqrt(fpeak[k]*fpeak[k+1])
  let steps[k] = (fpeak[k]-fpeak[k+1])*(915e6/fmid)^3
  let k = k + 1
end
let max_step_mhz = 1e-6*vecmax(steps)
let min_step_mhz = 1e-6*vecmin(steps)
let f_code0_mhz = 1e-6*fpeak[0]
let f_code15_mhz = 1e-6*fpeak[15]
let c_code0_pf = 1e12*cside[0]
let c_code7_pf = 1e12*cside[7]
let c_code15_pf = 1e12*cside[15]
print f_code0_mhz f_code15_mhz max_step_mhz min_step_mhz c_code0_pf c_code7_pf c_code15_pf
.endc
.end
