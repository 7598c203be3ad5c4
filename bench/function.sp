* one range and duty a run, preset for steady switching
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param range_fast=1 duty=0.5 tdin=5n
.param fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param tstop={3.2u-1.2u*range_fast}
.save v(pwm) v(sw) v(xdut.bst) v(xdut.ok)
.tran 0.5n {tstop}
.control
set num_threads=1
run
write function.raw
.endc
.end
