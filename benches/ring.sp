ring free running in each band
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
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
cload0 ph0 0 250f
cload1 ph1 0 250f
cload2 ph2 0 250f
cload3 ph3 0 250f
cload4 ph4 0 250f
cload5 ph5 0 250f
cload6 ph6 0 250f
cload7 ph7 0 250f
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
let nominal = v(vdd)
set nominal = $&nominal
foreach supply 1 0.95 1.05
  let level = $nominal * $supply
  set level = $&level
  alter vvdd dc = $level
  set tag = ""
  if $supply = 0.95
    set tag = "_lowvdd"
  end
  if $supply = 1.05
    set tag = "_highvdd"
  end
  * band 0 is the slowest, so its last edge bounds the runs of the other bands
  set until = 18n
  foreach band 0 1 2 3
    let high0 = ($band - 2 * floor($band / 2)) * $level
    let high1 = floor($band / 2) * $level
    set high0 = $&high0
    set high1 = $&high1
    alter vband0 dc = $high0
    alter vband1 dc = $high1
    tran 10p $until

    * half period over two periods once the bias has settled
    * Each stage's first edges pull the bias away from its operating point, and it takes five periods to
    * come back within a picosecond.
    let middle = $level / 2
    set middle = $&middle
    meas tran first when v(ph0)=$middle rise=6
    meas tran last when v(ph0)=$middle rise=8
    let half = (last - first) / 4 * 1e12
    echo "ring_half_b{$band}{$tag}_ps = $&half"
    let bound = last + 0.2e-9
    set until = $&bound

    * energy per 800 ps from the ring's own supply
    if $supply = 1
      meas tran charge integ i(vvdd) from=$&first to=$&last
      let energy = -charge * $level * 800e-12 / (last - first) * 1e12
      echo "ring_pj_b{$band} = $&energy"
    end
  end
end
.endc
.end
