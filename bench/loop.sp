* rail loop transients, one case a run: 1 duty step, 2 RANGE change, 3 EN off and on, 4 tone
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param range_fast=1 loop_case=1
.param fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param t1={4*period} t2={10*period} tstop={loop_case == 4 ? 10u : 16*period}
.param is_step={loop_case == 1 ? 1 : 0} is_range={loop_case == 2 ? 1 : 0}
.param is_enable={loop_case == 3 ? 1 : 0} is_tone={loop_case == 4 ? 1 : 0}

* the tank preset follows the duty that each case starts from
.param duty={loop_case == 1 ? 0.05 : loop_case == 4 ? 0.5 : 0.95}
.param tdin={loop_case == 4 ? 0.25*period : 5n}

* PWM from this deck alone
.param pwm_pulse=0
vpw_low pw_low 0 pulse(0 {vddl} {tdin} 200p 200p {0.05*period-200p} {period})
vpw_high pw_high 0 pulse(0 {vddl} {tdin} 200p 200p {0.95*period-200p} {period})
rpw_low pw_low 0 1g
rpw_high pw_high 0 1g

* 5% to 95% at t1 and back at t2, both while PWM is low
bstep pw_step 0 v=(time < {t1} || time >= {t2}) ? v(pw_low) : v(pw_high)

* 100 kHz tone, 50% +- 45%, centred pulses from a triangle carrier
btone pw_tone 0 v={vddl}*0.5*(1+tanh(2000*(0.5+0.45*sin(2*pi*1e5*time)
+ - 2*abs(time/{period} - floor(time/{period}) - 0.5))))

bpwm pwm_extra 0 v={is_step}*v(pw_step) + {is_range+is_enable}*v(pw_high) + {is_tone}*v(pw_tone)

* RANGE toggles at t1
brange range_extra 0 v={is_range*vddl*(1-2*range_fast)}*min(1, max(0, (time-{t1})/200p))

* EN falls at t1 and rises at t2
.param ten={t1} en_final={1-is_enable}
ben en_extra 0 v={is_enable*vddl}*min(1, max(0, (time-{t2})/200p))

.save v(pwm) v(sw) v(en) v(range) v(xdut.bst) v(xdut.ok) v(xdut.xuv.vhold)
.tran 0.5n {tstop}
.control
set num_threads=1
run
write loop.raw
.endc
.end
