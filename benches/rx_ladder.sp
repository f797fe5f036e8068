rx_ladder taps, current and settling after a code change
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vbench vdd 0 {vdd}
vladder vdd_ladder 0 {vdd}
vquiet vddq 0 {vddq}

* code bits from kit inverters, so each source holds the complement
* the transient steps from code 0 to code 31 at 1 ns and back at 21 ns
vbit0 bit0 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
vbit1 bit1 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
vbit2 bit2 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
vbit3 bit3 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
vbit4 bit4 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.03n 0 21n 0 21.03n {vdd})
xcode0 bit0 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 bit1 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 bit2 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_1
xcode3 bit3 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_1
xcode4 bit4 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_1

xladder code0 code1 code2 code3 code4 ref vdd_ladder vddq 0 rx_ladder
xslicer 0 ref 0 q qb vdd 0 rx_slicer

.control
* results are kept in the const plot, since each op opens a plot of its own
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let taps = vector(32)
let current = vector(1)
let code = 0
while code lt 32
  let rest = code
  let bit = 0
  while bit lt 5
    let one = rest - 2 * floor(rest / 2)
    let level = (1 - one) * supply
    alter vbit$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let taps[code] = v(ref)
  if code eq 16
    let current[0] = -1e6 * i(vquiet)
  end
  let code = code + 1
end
setplot const
let steps = taps[1,31] - taps[0,30]
let step_min = 1000 * vecmin(steps)
let step_max = 1000 * vecmax(steps)
* the ladder's middle lies between codes 15 and 16, where half the received swing is meant to sit
let middle = 500 * (taps[15] + taps[16])
let low = 1000 * taps[0]
let high = 1000 * taps[31]
let reach_low = middle - low
let reach_high = high - middle

* settling to half a step of the final level
tran 10p 41n
let half = supply / 2
let band = (taps[31] - taps[0]) / 62
let rising = taps[31] - band
let falling = taps[0] + band
meas tran change_up when v(code4)=$&half rise=1
meas tran change_down when v(code4)=$&half fall=1
meas tran final_up when v(ref)=$&rising rise=last from=1n to=20.9n
meas tran final_down when v(ref)=$&falling fall=last from=21n to=40.9n
let settle_up = final_up - change_up
let settle_down = final_down - change_down
let settle = 1e12 * (settle_up gt settle_down ? settle_up : settle_down)

echo "ladder_lsb_min_mv = $&step_min"
echo "ladder_lsb_max_mv = $&step_max"
echo "ladder_mid_mv = $&middle"
echo "ladder_low_mv = $&low"
echo "ladder_high_mv = $&high"
echo "ladder_reach_low_mv = $&reach_low"
echo "ladder_reach_high_mv = $&reach_high"
echo "ladder_settle_ps = $&settle"
echo "ladder_ua = $&current"
rusage time
.endc
.end
