* stress over the cycle at code 0, EN falling mid-cycle above 50% duty
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param range_fast=1 duty=0.25 tdin=5n code=0
.param fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param en_final={duty<0.5 ? 1 : 0} ten={4*period+tdin+duty*period/2}
.param tstop={5u-3.75u*range_fast}
.tran 0.5n {tstop}
.control
set num_threads=1
run
write soa_cycle.raw
.endc
.end
