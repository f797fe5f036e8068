offset of one slicer with its ladder, before and after reference training
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/lane/pad_esd.spice
* reltol is tightened because at 1e-3 the trip point lies up to 2.75 mV from the one at 1e-5 and at 2e-4
* a sample trains one code away, while at 1e-4 it lies within one search step
.options interp reltol=1e-4 bypass=1

* the slicer samples about 124 ps after its drive edge at tt, the instant where rising and falling edges at the
* crossing turn its decisions over at the same threshold
* That was 103 ps for the slicer before its pairs were widened, and rx_slicer's aperture grew by 21 ps with them.
.param lead = 124p

vbench vdd 0 {vdd}
vquiet vddq 0 {vddq}

* the lane's crossing, half way between the received high and low levels, from a replica of its driver, route and
* termination held at each level
* The route is ch_long's resistance at dc, 10 segments of 3.5 ohm. The replica has rails of its own, turned off
* once the operating point has given the crossing, since held on it tripled the Newton iterations of the transients.
.param route = 35
vreplica replica_vdd 0 {vdd}
vreplica_quiet replica_vddq 0 {vddq}
xsend_high replica_vdd sent_high replica_vdd replica_vddq 0 tx_driver
xsend_low 0 sent_low replica_vdd replica_vddq 0 tx_driver
xsent_high_pad sent_high replica_vdd 0 pad_esd
xsent_low_pad sent_low replica_vdd 0 pad_esd
rroute_high sent_high received_high {route}
rroute_low sent_low received_low {route}
xreceived_high_pad received_high replica_vdd 0 pad_esd
xreceived_low_pad received_low replica_vdd 0 pad_esd
xterm_high received_high 0 rx_term
xterm_low received_low 0 rx_term

* code bits from kit inverters, each source holding the complement, code 16 to start
vbit0 bit0 0 dc {vdd}
vbit1 bit1 0 dc {vdd}
vbit2 bit2 0 dc {vdd}
vbit3 bit3 0 dc {vdd}
vbit4 bit4 0 dc 0
xcode0 bit0 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 bit1 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 bit2 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_1
xcode3 bit3 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_1
xcode4 bit4 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_1

* clock from a kit inverter; the slicer samples at 0.8 ns and every 1.6 ns after
vclock clock_drive 0 pulse({vdd} 0 {0.8n - lead} 30p 30p 770p 1.6n)
xclock clock_drive 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4

* bits 39 to 59 of prbs7 at +1 and -1 from 0.8 ns, each edge holding the crossing level (0) for 200 ps around
* its boundary, so that the aperture's shift with corner and mismatch leaves the sampled level alone
* the slicer samples boundaries 0, 2, 4 and on, and the eight from the third hold two of each kind
vpattern pattern 0 pwl(0 -1 0.60n -1 0.70n 0 0.90n 0 1.00n 1 3.00n 1 3.10n 0 3.30n 0 3.40n -1 3.80n -1 3.90n 0
+ 4.10n 0 4.20n 1 4.60n 1 4.70n 0 4.90n 0 5.00n -1 5.40n -1 5.50n 0 5.70n 0 5.80n 1 6.20n 1 6.30n 0 6.50n 0
+ 6.60n -1 7.80n -1 7.90n 0 8.10n 0 8.20n 1 11.80n 1 11.90n 0 12.10n 0 12.20n -1 12.60n -1 12.70n 0 12.90n 0
+ 13.00n 1 13.40n 1 13.50n 0 13.70n 0 13.80n -1)

* line node, 25 ohm thevenin of the source and the termination
* the level is steady for the input search and carries the pattern for training
vlevel level 0 dc {0.185 * vddq}
vamplitude amplitude 0 dc 0
bline line 0 v = v(level) + v(amplitude) * v(pattern)
rline line in 25
cpad in 0 150f

xladder code0 code1 code2 code3 code4 ref vdd vddq 0 rx_ladder
xslicer in ref ck q qb vdd 0 rx_slicer
xload q 0 0 0 0 q0 q1 q2 q3 vdd 0 rx_demux4

.control
op
let supply = v(vdd)
let rail = v(vddq)
let crossing = (v(received_high) + v(received_low)) / 2
let sixteen = v(ref)
setplot const
let supply = op1.supply
let half = supply / 2
let middle = op1.crossing

alter vreplica dc = 0
alter vreplica_quiet dc = 0

* ladder at code 15, whose bit 4 is low and the rest high
let bit = 0
while bit lt 4
  alter vbit$&bit dc = 0
  let bit = bit + 1
end
alter vbit4 dc = $&supply
op
let fifteen = v(ref)
setplot const
let ladder_mv = 1000 * ((op1.sixteen + op2.fifteen) / 2 - middle)

* code 16 is meant to sit half a step of vddq/140 above the crossing
let tap = middle + op1.rail / 280

* search range and the pattern's swing about the crossing
let span = 0.064
let swing = 0.05
let trips = vector(2)
let codes = vector(2)
let codes[0] = 16

let stage = 0
while stage lt 2
  * ladder code of this stage
  setplot const
  let rest = codes[stage]
  let bit = 0
  while bit lt 5
    let one = rest - 2 * floor(rest / 2)
    let level = (1 - one) * supply
    alter vbit$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * input search, a steady level halved towards the trip point at each decision after the first two
  * the transient pauses at the output point 0.8 ns after each decision, and the next level is set there
  alter vamplitude dc = 0
  alter vlevel dc = $&middle
  let low = middle - span
  let high = middle + span
  let trial = middle
  let step = 0
  while step lt 9
    let pause = 4e-9 + step * 1.6e-9
    delete all
    if step lt 8
      stop when time > $&pause
    end
    if step eq 0
      tran 1.6n 17.6n
    else
      resume
    end
    let last = length(v(q)) - 1
    if v(q)[last] gt half
      let high = trial
    else
      let low = trial
    end
    let trial = (low + high) / 2
    alter vlevel dc = $&trial
    let step = step + 1
  end
  if (high gt middle + span - 1e-5) | (low lt middle - span + 1e-5)
    echo "Error: the input search stopped at an end of its range"
  end
  let trips[stage] = (low + high) / 2

  * reference training at the crossing centre, binary search of the code for more than half ones
  * a trial counts one word of eight decisions after two that let the reference settle
  if stage eq 0
    setplot const
    alter vlevel dc = $&middle
    alter vamplitude dc = $&swing
    let code = 0
    let weight = 16
    while weight ge 1
      let rest = code + weight
      let bit = 0
      while bit lt 5
        let one = rest - 2 * floor(rest / 2)
        let level = (1 - one) * supply
        alter vbit$&bit dc = $&level
        let rest = floor(rest / 2)
        let bit = bit + 1
      end
      * the word ends early at five ones or four zeros, which the rest of it cannot change
      * a pause sets a breakpoint, so it falls 0.4 ns after an output point, where nothing switches
      let read = 7
      while read lt 11
        let pause = (read - 1) * 1.6e-9 + 0.4e-9
        delete all
        if read lt 10
          stop when time > $&pause
        end
        if read eq 7
          tran 1.6n 16n
        else
          resume
        end
        let last = length(v(q)) - 1
        let counted = last - 2
        let ones = counted * mean(v(q)[3,last] gt half)
        if (ones gt 4) | (counted - ones gt 3)
          let read = 11
        else
          let read = read + 1
        end
      end
      let tried = code + weight
      echo "training code $&tried ones $&ones of $&counted"
      if ones gt 4
        let code = code + weight
      end
      let weight = weight / 2
    end
    let codes[1] = code
  end
  let stage = stage + 1
end

setplot const
let raw_signed = 1000 * (trips[0] - tap)
let trimmed_signed = 1000 * (trips[1] - middle)
let raw = abs(raw_signed)
let trimmed = abs(trimmed_signed)
let trained = codes[1]
let crossing_mv = 1000 * middle
echo "crossing_mv = $&crossing_mv"
echo "ladder_mid_error_mv = $&ladder_mv"
echo "trained_code = $&trained"
echo "raw_signed_mv = $&raw_signed"
echo "trimmed_signed_mv = $&trimmed_signed"
echo "raw_mv = $&raw"
echo "trimmed_mv = $&trimmed"
rusage time totiter tranpoints
.endc
.end
