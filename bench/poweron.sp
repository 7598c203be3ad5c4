* supplies ramped from zero over tramp with EN high, fast range at 50% duty
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param range_fast=1 fc=4e6 period={1/fc} rload=100 duty=0.5 tdin=5n
.param supply_init=0 tramp=5u rail_init=0 tstop={tramp+6u}
* the load rests until the driver starts
.param tank_i0=0 tank_vc0=0 ok_init=0
.save v(pwm) v(sw) v(vddh) v(xdut.bst) v(xdut.bgood) v(xdut.ok) i(vpvdd)
+ v(xdut.xps.hg0) v(xdut.lg0)
* steps of up to 2 ns between edges, to save CPU
.tran 0.5n {tstop} 0 2n
.control
set num_threads=1
run
write poweron.raw
.endc
.end
