* high side on with 30 mA drawn from the switch node, fast range
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
* the OK latch and the rail loop in their running state, as in the switching decks; left
* to the operating point, OK came out clear at ss_hot and the high side never turned on
.include $ROOT/bench/steady.spice
.param range_fast=1 period=4u duty=0.9 tdin=100n rail_init=4.2
iload sw 0 30m
.ic v(xdut.bst)=4.2
.save v(pwm) v(sw) v(pvdd)
.control
set num_threads=1
tran 0.5n 1u
meas tran vpvdd avg v(pvdd) from=0.7u to=0.95u
meas tran vswitch avg v(sw) from=0.7u to=0.95u
let high_side_ohm = (vpvdd - vswitch) / 30m
print high_side_ohm
.endc
.end
