* VDDH lockout: uvlo with the non-overlap generator as its IBIAS load, RANGE high, PWM low,
* the floating rail empty; EN rises to VDDH at 1 us, VDDH ramps from 3.8 to 5.3 V at
* 15 mV/us, and the run prints the VDDH at which BGOOD rises through half of VDDH
* (an operating point with EN already high leaves the timer and BGOOD at mid levels)
.param range_fast=1
vvddh vddh 0 pwl(0 3.8 100u 5.3)
vpwm pwm 0 0
vbst bst 0 0
ven en 0 pwl(0 0 1u 0 1.2u 3.8 100u 5.3)
xuv en lon bst 0 vref ibias bgood setpoint ok vddh 0 vddh uvlo
xnov pwm en vddh 0 0 vddh bgood ibias lg0 hi lin0 lin1 lon vddh 0 nonoverlap
* wire load of the top level
cw_bgood bgood 0 40f
cw_ibias ibias 0 20f
cw_lon lon 0 40f
cw_hi hi 0 30f
cw_lin0 lin0 0 20f
cw_lin1 lin1 0 40f
cw_lg0 lg0 0 20f
* half of VDDH, the level at which BGOOD is read
bhalf half 0 v=0.5*v(vddh)
.save v(vddh) v(bgood) v(vref)
.tran 20n 100u
.meas tran bgood_vddh_v find v(vddh) when v(bgood)=v(half) rise=1
.meas tran vref_v find v(vref) at=99u
.end
