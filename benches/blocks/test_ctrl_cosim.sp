* test_ctrl cosim bench: pin order, step timing and SDO result
* header.spice holds the corner (kit sections, .temp, vdd), written by lna915.blocks
.include header.spice
.csparam supply={vdd}
.include test_ctrl.spice

vsup vdd 0 {vdd}
xdut clk test pd q4 q3 q2 q1 q0 det s4 s3 s2 s1 s0 kick sdo done ten vdd 0 test_ctrl

* loads
cs4 s4 0 200f
cs3 s3 0 200f
cs2 s2 0 200f
cs1 s1 0 200f
cs0 s0 0 200f
ckick kick 0 20f
csdo sdo 0 50f
cdone done 0 50f
cten ten 0 100f

* pin drivers
* QCODE is 5 and then 10 in normal mode, 8 for the first search and 5 for
* the second. DET rises inside the watch of code 10 and at the first watch
* of the second search. PD then rises under TEST after the second result and
* falls again, which must give a third search that ends at code 5 too.
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vtest test_src 0 pwl(0 0 1.52u 0 1.5202u {vdd} 9.72u {vdd} 9.7202u 0 10.52u 0 10.5202u {vdd})
vq4 q4_src 0 0
vq3 q3_src 0 pwl(0 0 0.75u 0 0.7502u {vdd} 9.9u {vdd} 9.9002u 0)
vq2 q2_src 0 pwl(0 {vdd} 0.75u {vdd} 0.7502u 0 9.9u 0 9.9002u {vdd})
vq1 q1_src 0 pwl(0 0 0.75u 0 0.7502u {vdd} 1.3u {vdd} 1.3002u 0)
vq0 q0_src 0 pwl(0 {vdd} 0.75u {vdd} 0.7502u 0 9.9u 0 9.9002u {vdd})
vpd pd_src 0 pwl(0 0 12.42u 0 12.4202u {vdd} 12.82u {vdd} 12.8202u 0)
vdet det_src 0 pwl(0 0 8.5u 0 8.5002u {vdd} 9.72u {vdd} 9.7202u 0 11.3u 0 11.3002u {vdd})
rclk clk_src clk 1k
rtest test_src test 1k
rq4 q4_src q4 1k
rq3 q3_src q3 1k
rq2 q2_src q2 1k
rq1 q1_src q1 1k
rq0 q0_src q0 1k
rpd pd_src pd 1k
rdet det_src det 1k

.control
set num_threads=1
tran 10n 15.6u 0 1n
linearize

* logic levels, one sample every 10 ns
let half = supply / 2
let code = 16 * (v(s4) gt half) + 8 * (v(s3) gt half) + 4 * (v(s2) gt half) + 2 * (v(s1) gt half) + (v(s0) gt half)
let kick_level = v(kick) gt half
let sdo_level = v(sdo) gt half
let done_level = v(done) gt half
let test_level = v(test) gt half
let pd_level = v(pd) gt half
let ten_level = v(ten) gt half
let failures = 0

* normal mode
let qsel_normal_5 = code[70]
let qsel_normal_10 = code[125]
let qsel_normal_return = code[1030]

* clock by clock, 50 ns after each rising edge
let clock = 0
let kick_high = 0
let kick_width_min = 99
let kick_width_max = 0
let kick_count = 0
let last_change = -1
let kick_delay_min = 99
let kick_delay_max = 0
let step_min = 99
let step_max = 0
let done_clock_1 = -1
let done_clock_2 = -1
let done_clock_3 = -1
let first_code_1 = -1
let first_code_2 = -1
let ten_mismatches = 0
repeat 156
  let index = 10 * clock
  let previous = 10 * (clock - 1)
  if ten_level[$&index] ne (test_level[$&index] and not pd_level[$&index])
    let ten_mismatches = ten_mismatches + 1
  end
  if clock > 0
    if test_level[$&index] and test_level[$&previous]
      if code[$&index] ne code[$&previous]
        if last_change ge 0
          let steps = clock - last_change
          if steps lt step_min
            let step_min = steps
          end
          if steps gt step_max
            let step_max = steps
          end
        end
        let last_change = clock
      end
      if kick_level[$&index] and not kick_level[$&previous]
        let kick_count = kick_count + 1
        if clock lt 100 and first_code_1 lt 0
          let first_code_1 = code[$&index]
        end
        if clock gt 100 and first_code_2 lt 0
          let first_code_2 = code[$&index]
        end
        if last_change ge 0
          let delay = clock - last_change
          if delay lt kick_delay_min
            let kick_delay_min = delay
          end
          if delay gt kick_delay_max
            let kick_delay_max = delay
          end
        end
      end
      if done_level[$&index] and not done_level[$&previous]
        if clock lt 100
          let done_clock_1 = clock
        else
          if clock lt 124
            let done_clock_2 = clock
          else
            let done_clock_3 = clock
          end
        end
      end
    else
      let last_change = -1
    end
    if kick_level[$&index]
      let kick_high = kick_high + 1
    else
      if kick_high gt 0
        if kick_high lt kick_width_min
          let kick_width_min = kick_high
        end
        if kick_high gt kick_width_max
          let kick_width_max = kick_high
        end
      end
      let kick_high = 0
    end
  end
  let clock = clock + 1
end

* SDO result, MSB first from the DONE clock
let sdo_result_1 = -1
let sdo_result_2 = -1
let sdo_after_1 = -1
if done_clock_1 gt 0
  let sdo_result_1 = 0
  let bit = 0
  repeat 6
    let index = 10 * (done_clock_1 + bit)
    let sdo_result_1 = 2 * sdo_result_1 + sdo_level[$&index]
    let bit = bit + 1
  end
  let index = 10 * (done_clock_1 + 6)
  let sdo_after_1 = sdo_level[$&index]
end
if done_clock_2 gt 0
  let sdo_result_2 = 0
  let bit = 0
  repeat 6
    let index = 10 * (done_clock_2 + bit)
    let sdo_result_2 = 2 * sdo_result_2 + sdo_level[$&index]
    let bit = bit + 1
  end
end
let sdo_result_3 = -1
if done_clock_3 gt 0
  let sdo_result_3 = 0
  let bit = 0
  repeat 6
    let index = 10 * (done_clock_3 + bit)
    let sdo_result_3 = 2 * sdo_result_3 + sdo_level[$&index]
    let bit = bit + 1
  end
end
let found_1 = -1
let code_1 = -1
let found_2 = -1
let code_2 = -1
if sdo_result_1 ge 0
  let found_1 = floor(sdo_result_1 / 32)
  let code_1 = sdo_result_1 - 32 * found_1
end
if sdo_result_2 ge 0
  let found_2 = floor(sdo_result_2 / 32)
  let code_2 = sdo_result_2 - 32 * found_2
end

* held in reset by PD under TEST
let qsel_pd = code[1260]
let done_pd = done_level[1260]
let ten_pd = ten_level[1260]

* hold after the search and reset by TEST low
let qsel_hold_1 = code[960]
let done_hold_1 = done_level[960]
let qsel_test_low = code[973]
let done_test_low = done_level[973]

* checks
if qsel_normal_5 ne 5
  let failures = failures + 1
end
if qsel_normal_10 ne 10
  let failures = failures + 1
end
if qsel_normal_return ne 5
  let failures = failures + 1
end
if first_code_1 ne 8
  let failures = failures + 1
end
if first_code_2 ne 5
  let failures = failures + 1
end
if kick_count ne 5
  let failures = failures + 1
end
if kick_width_min ne 1 or kick_width_max ne 1
  let failures = failures + 1
end
if kick_delay_min ne 4 or kick_delay_max ne 4
  let failures = failures + 1
end
if step_min ne 28 or step_max ne 28
  let failures = failures + 1
end
if sdo_result_1 ne 42 or sdo_after_1 ne 0
  let failures = failures + 1
end
if sdo_result_2 ne 37
  let failures = failures + 1
end
if qsel_hold_1 ne 10 or done_hold_1 ne 1
  let failures = failures + 1
end
if qsel_test_low ne 8 or done_test_low ne 0
  let failures = failures + 1
end
if qsel_pd ne 5 or done_pd ne 0 or ten_pd ne 0
  let failures = failures + 1
end
if sdo_result_3 ne 37
  let failures = failures + 1
end
if ten_mismatches ne 0
  let failures = failures + 1
end

echo qsel_normal_5 = $&qsel_normal_5
echo qsel_normal_10 = $&qsel_normal_10
echo qsel_normal_return = $&qsel_normal_return
echo first_code_1 = $&first_code_1
echo first_code_2 = $&first_code_2
echo kick_count = $&kick_count
echo kick_width_clocks = $&kick_width_max
echo kick_delay_clocks = $&kick_delay_max
echo step_clocks = $&step_max
echo found_1 = $&found_1
echo code_1 = $&code_1
echo found_2 = $&found_2
echo code_2 = $&code_2
echo qsel_hold_1 = $&qsel_hold_1
echo qsel_test_low = $&qsel_test_low
echo done_test_low = $&done_test_low
echo qsel_pd = $&qsel_pd
echo done_pd = $&done_pd
echo ten_pd = $&ten_pd
echo result_after_pd = $&sdo_result_3
echo ten_mismatches = $&ten_mismatches
echo cosim_failures = $&failures
.endc
.end
