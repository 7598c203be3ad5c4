* duty steps after a start from an empty CBOOT: EN rises at 100 ns, PWM runs at 50% from
* 200 ns until the loop has settled (19 periods in the fast range, 14 in the low range),
* then at 5% for eight periods, at 95% for eight periods and at 50% for eight more
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 duty=0.5 tdin=200n en_init=0 ten=100n
.param fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param t1={tdin+(14+5*range_fast)*period} t2={t1+8*period} t3={t2+8*period} tstop={t3+8*period}
* the load rests until the driver starts, SW and the rail start at 0 V with both
* high-side latches reset, and the hold, the rail samples and the OK latch start where
* EN low leaves them
.param tank_i0=0 tank_vc0=0 hs_init=0 sw_init=0 rail_init=0

* PWM from this deck alone, each duty from its own source, switched while PWM is low
.param pwm_pulse=0
vpw_mid pw_mid 0 pulse(0 {vddl} {tdin} 200p 200p {0.5*period-200p} {period})
vpw_low pw_low 0 pulse(0 {vddl} {tdin} 200p 200p {0.05*period-200p} {period})
vpw_high pw_high 0 pulse(0 {vddl} {tdin} 200p 200p {0.95*period-200p} {period})
rpw_mid pw_mid 0 1g
rpw_low pw_low 0 1g
rpw_high pw_high 0 1g
bstep pwm_extra 0 v=(time < {t1} || time >= {t3}) ? v(pw_mid) : (time < {t2} ? v(pw_low) : v(pw_high))

.save v(en) v(pwm) v(sw) v(xdut.bst) v(xdut.ok) v(xdut.xuv.vhold)
* steps of up to 1 ns, as in the startup runs from an empty CBOOT
.tran 1n {tstop}
.control
set num_threads=1
run
write dutystep.raw
.endc
.end
