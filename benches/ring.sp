ring free running in each band
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias vdd iref 50u
vband0 band0 0 0
vband1 band1 0 0

* one reset pulse starts the ring, then both resets stay low
vkick kick 0 pwl(0 {vdd} 200p {vdd} 230p 0 380p 0 410p {vdd})
xkick kick 0 0 bench bench rst_r sky130_fd_sc_hd__inv_2
xhold bench 0 0 bench bench rst_f sky130_fd_sc_hd__inv_2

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
  foreach band 0 1 2 3
    let high0 = ($band - 2 * floor($band / 2)) * $level
    let high1 = floor($band / 2) * $level
    set high0 = $&high0
    set high1 = $&high1
    alter vband0 dc = $high0
    alter vband1 dc = $high1
    tran 10p 14n

    * half period over four periods after start-up
    let middle = $level / 2
    set middle = $&middle
    meas tran first when v(ph0)=$middle rise=2
    meas tran last when v(ph0)=$middle rise=6
    let half = (last - first) / 8 * 1e12
    echo "ring_half_b{$band}{$tag}_ps = $&half"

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
