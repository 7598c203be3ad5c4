* supplies ramped over 1 us and over 20 us with EN high
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 fc=4e6 period={1/fc} rload=100 duty=0.5 tdin=5n
.param supply_init=0 tramp=1u rail_init=0
* the load rests until the driver starts
.param tank_i0=0 tank_vc0=0
.save v(pwm) v(sw) v(vddh) v(xdut.bst) v(xdut.bgood) v(xdut.ok) i(vpvdd)
+ v(xdut.xps.hg0) v(xdut.lg0)
.control
set num_threads=1
foreach ramp 1u 20u
  alterparam tramp=$ramp
  reset
  if $ramp = 1u
    tran 0.5n 6u
  else
    tran 0.5n 25u
  end
  write poweron_{$ramp}.raw
  destroy all
end
.endc
.end
