* supplies through 1 nH and 0.1 ohm
vpvdd pvdd_src 0 pwl(0 {vdd*supply_init} {tramp} {vdd})
lpvdd pvdd_src pvdd_l 1n
rpvdd pvdd_l pvdd 0.1
vvddh vddh_src 0 pwl(0 {vdd*supply_init} {tramp} {vdd})
lvddh vddh_src vddh_l 1n
rvddh vddh_l vddh 0.1
vvddl vddl_src 0 pwl(0 {vddl*supply_init} {tramp} {vddl})
lvddl vddl_src vddl_l 1n
rvddl vddl_l vddl 0.1

* inputs from 50 ohm with 200 ps edges; a bench can add a waveform of its own
* to PWM, EN and RANGE at the *_extra nodes, which rest at 0 V otherwise
vpwm pwm_src pwm_add pulse(0 {vddl*pwm_pulse} {tdin} 200p 200p {duty*period-200p} {period})
bpwm_add pwm_add 0 v=v(pwm_extra)
rpwm_extra pwm_extra 0 1g
rpwm pwm_src pwm 50
ven en_src en_add pwl(0 {vddl*en_init} {ten} {vddl*en_init} {ten+200p} {vddl*en_final})
ben_add en_add 0 v=v(en_extra)
ren_extra en_extra 0 1g
ren en_src en 50
vrange range_src range_add {vddl*range_fast}
brange_add range_add 0 v=v(range_extra)
rrange_extra range_extra 0 1g
rrange range_src range 50
vtrim0 trim0_src 0 {vddl*(code-2*floor(code/2))}
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {vddl*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 {vddl*floor(code/4)}
rtrim2 trim2_src trim2 50

xdut pwm en range trim0 trim1 trim2 sw pvdd vddh vddl 0 ostler_gate

* the series node of the sample-window gate floats in the operating point, where both
* its inputs are low, and the operating point fails without it
.ic v(xdut.xuv.sn_s)=0

* the bandgap starts near its own operating point when the supplies are up and EN is
* high; left free, the operating point of the trim and low-range decks failed at the
* slow and cold corners in the sign-off's compatibility mode (design notes)
.ic v(xdut.xuv.va)={0.62*en_init*supply_init} v(xdut.xuv.vb)={0.62*en_init*supply_init}
+ v(xdut.xuv.ve2)={0.55*en_init*supply_init} v(xdut.xuv.ve3)={0.62*en_init*supply_init}
+ v(xdut.vref)={1.2*en_init*supply_init} v(xdut.xuv.vgm)={1.0*en_init*supply_init}

* defaults: supplies on, enabled from the start
.param supply_init=1 tramp=1n en_init=1 en_final=1 ten=1 code=4 pwm_pulse=1
