* enable with CBOOT empty, then with CBOOT charged after a short EN low
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param duty=0.5 tdin=5n en_init=0 ten=200n rail_init=0
.save v(pwm) v(en) v(sw) v(xdut.bst) v(xdut.bgood) v(xdut.ok) i(vpvdd)
+ v(xdut.xps.hg0) v(xdut.lg0)
.control
set num_threads=1
foreach charged 0 1
  alterparam rail_init=0
  if $charged = 1
    alterparam rail_init=4.2
  end
  reset
  if $charged = 1
    tran 0.5n 3u
  else
    tran 0.5n 6u
  end
  write startup_{$charged}.raw
  destroy all
end
.endc
.end
