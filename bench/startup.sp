* enable with CBOOT empty, then with CBOOT charged after a short EN low, latches forced set
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param duty=0.5 tdin=5n en_init=0 ten=200n rail_init=0
* the load rests until the driver starts
.param tank_i0=0 tank_vc0=0
.ic v(xdut.xhs.q0)={rail_init} v(xdut.xhs.q0b)=0 v(xdut.xhs.q1)={rail_init} v(xdut.xhs.q1b)=0
.save v(pwm) v(en) v(sw) v(xdut.bst) v(xdut.bgood) v(xdut.ok) i(vpvdd) v(range_src)
+ v(xdut.xps.hg0) v(xdut.lg0)
.control
set num_threads=1
op
let stop_vec = 8e-6 - 4e-6 * (v(range_src) gt 0.5)
set stop_empty = "$&stop_vec"
destroy all
foreach charged 0 1
  alterparam rail_init=0
  if $charged = 1
    alterparam rail_init=4.2
  end
  reset
  if $charged = 1
    tran 0.5n 3u
  else
    tran 0.5n $stop_empty
  end
  write startup_{$charged}.raw
  destroy all
end
.endc
.end
