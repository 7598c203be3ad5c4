* enable at 200 ns, CBOOT empty or, with charged=1, preset after a short EN low with both latches set
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 charged=0 duty=0.5 tdin=5n en_init=0 ten=200n
.param fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param rail_init={4.2*charged} tstop={charged ? 3u : 16u-10u*range_fast}
* the load rests until the driver starts, and the rail is preset across the plates;
* in the charged case both high-side latches start set, the high side on and SW at PVDD.
* the hold capacitor, the rail samples and the OK latch start where EN low leaves them
.param tank_i0=0 tank_vc0=0 hs_init={charged} sw_init={vdd*charged}
.save v(en) v(pwm) v(sw) v(xdut.bst) v(xdut.ok) v(xdut.bgood) v(xdut.pg) v(xdut.setpoint)
+ v(xdut.xuv.vhold) i(vpvdd) v(xdut.xps.hg0) v(xdut.lg0)
* the empty-rail runs take steps of up to 1 ns (their rail peak moved by 1 mV against 0.5 ns);
* the forced-set runs keep 0.5 ns for the overlap
.tran {charged ? 0.5n : 1n} {tstop}
.control
set num_threads=1
run
write startup_run.raw
.endc
.end
