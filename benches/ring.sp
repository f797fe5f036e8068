ring free running in each band
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
* the phase selects' own supply, so that the ring's energy leaves out their inputs' current
vload load 0 {vdd}
vbench bench 0 {vdd}
ibias vdd iref 50u
vband0 band0 0 0
vband1 band1 0 0

* both resets stay low, and the ring starts as a falling reset leaves it
xholdr bench 0 0 bench bench rst_r sky130_fd_sc_hd__inv_2
xholdf bench 0 0 bench bench rst_f sky130_fd_sc_hd__inv_2
.ic v(xring.core0)=0 v(xring.core4)={vdd} v(xring.core5)=0 v(xring.core1)={vdd}
.ic v(xring.core2)={vdd} v(xring.core6)=0 v(xring.core7)=0 v(xring.core3)={vdd}

xring rst_r rst_f band0 band1 iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 dummy0 dummy4 vdd 0 ring

* phase select inputs of 16 bits and the route across them
.include $ROOT/lane/tap_load.spice
xload ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 load 0 tap_load copies=16
cwire0 ph0 0 200f $ wire across sixteen bits, estimated
cwire1 ph1 0 200f $ wire across sixteen bits, estimated
cwire2 ph2 0 200f $ wire across sixteen bits, estimated
cwire3 ph3 0 200f $ wire across sixteen bits, estimated
cwire4 ph4 0 200f $ wire across sixteen bits, estimated
cwire5 ph5 0 200f $ wire across sixteen bits, estimated
cwire6 ph6 0 200f $ wire across sixteen bits, estimated
cwire7 ph7 0 200f $ wire across sixteen bits, estimated
* lag flops and the route to the edge generator
cdummy0 dummy0 0 12f
cdummy4 dummy4 0 12f

* Gear, since the trapezoidal rule stalled on the extracted ring at ss_hot with a time step of 1e-23 s.
.options method=gear
* KLU takes a fifth off this deck's time and gives the same figures
.options klu
.save v(vdd) v(ph0) i(vvdd)

.control
set num_threads=1
op
* Each tran makes a new plot, so values carried from one run to the next are kept as variables.
let own = floor(v(vdd) * 100 + 0.5)
set own = $&own
* the lag flag's designed floor, which the post-processing checks against its own
set floor = 850
echo "ring_floor_ps = $floor"
* Passes 1 and 2 step down from band 3 at 1.89 and 1.71 V to the first band at or above the floor, as the flag
* would keep it, passes 3 to 5 run the two kept bands at every supply where they have not run yet, and pass 6 keeps
* the band at the corner's own supply with nominal iref for the energy.
foreach current 475 525 500
  let amps = $current * 1e-7
  alter ibias dc = $&amps
  set kept171 = -1
  set kept189 = -1
  set keptown = -1
  foreach pass 1 2 3 4 5 6
    set supply = 189
    if ($pass eq 2) or ($pass eq 3)
      set supply = 171
    end
    if $pass eq 4
      set supply = 180
    end
    if $pass eq 6
      set supply = $own
    end
    let level = $supply / 100
    set level = $&level
    alter vvdd dc = $level
    alter vload dc = $level
    foreach band 3 2 1 0
      let go = ($pass eq 1) and ($kept189 lt 0) and ($current ne 500)
      let go = go or (($pass eq 2) and ($kept171 lt 0) and ($current ne 500))
      let go = go or (($pass eq 3) and ($band eq $kept189) and ($band lt $kept171))
      let go = go or (($pass eq 4) and (($band eq $kept171) or ($band eq $kept189)))
      let go = go or (($pass eq 5) and ($band eq $kept171) and ($band lt $kept189))
      let go = go or (($pass eq 6) and ($keptown lt 0) and ($current eq 500))
      if go
        let high0 = ($band - 2 * floor($band / 2)) * $level
        let high1 = floor($band / 2) * $level
        alter vband0 dc = $&high0
        alter vband1 dc = $&high1
        * eight periods of a band of up to about 1,190 ps, well past the 1,000 ps ceiling
        tran 10p 18n

        * half period over two periods once the bias has settled
        * Each stage's first edges pull the bias away from its operating point, and it takes five periods to
        * come back within a picosecond.
        let middle = $level / 2
        meas tran first when v(ph0)=$&middle rise=6
        meas tran last when v(ph0)=$&middle rise=8
        let half = (last - first) / 4 * 1e12
        set tag = "_v{$supply}_i{$current}"
        if $pass eq 6
          set tag = ""
        end
        echo "ring_half_b{$band}{$tag}_ps = $&half"
        if (half ge $floor) and ($pass eq 1)
          set kept189 = $band
        end
        if (half ge $floor) and ($pass eq 2)
          set kept171 = $band
        end

        * energy per 800 ps from the ring's own supply
        if $pass eq 6
          meas tran charge integ i(vvdd) from=$&first to=$&last
          let energy = -charge * $level * 800e-12 / (last - first) * 1e12
          echo "ring_pj_b{$band} = $&energy"
          if half ge $floor
            set keptown = $band
          end
        end
      end
    end
  end
end
.endc
.end
