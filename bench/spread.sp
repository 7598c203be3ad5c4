* dead time at code 4, fast range, a few periods
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param fc=4e6 period={1/fc} rload=100 duty=0.5 range_fast=1 tdin=5n
.save v(pwm) v(sw) v(xdut.xps.hg0) v(xdut.xps.hg1) v(xdut.lg0) v(xdut.xps.lg1)
.control
set num_threads=1
tran 0.5n 0.75u
write spread.raw
.endc
.end
