* low range, 1 MHz into 400 ohm, 50% duty
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param fc=1e6 period={1/fc} rload=400 duty=0.5 range_fast=0 tdin=5n
.save v(pwm) v(sw) i(vsense) i(vpvdd) i(vvddh) i(vvddl) v(xdut.bst) v(xdut.pg)
+ v(xdut.xps.hg0) v(xdut.xps.hg1) v(xdut.lg0) v(xdut.xps.lg1)
.control
set num_threads=1
tran 0.5n 6u 2u
write low.raw
.endc
.end
