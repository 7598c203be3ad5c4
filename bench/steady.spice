* rail loop in its running state: the hold capacitor near its settled value, the
* samples at their taps of the preset rail, and the OK latch and the large-up enable
* latch set unless ok_init is 0
.ic v(xdut.xuv.vhold)={hold_init}
.ic v(xdut.xuv.h20)={0.2857*rail_init} v(xdut.xuv.h25)={0.2831*rail_init}
+ v(xdut.xuv.h30)={0.2805*rail_init} v(xdut.xuv.h37)={0.3238*rail_init}
+ v(xdut.xuv.h35)={0.3429*rail_init} v(xdut.xuv.fsh)=1.4 v(xdut.xuv.frh)=1.4 v(xdut.xuv.vrh)=1.2
.ic v(xdut.xuv.q)={vdd*ok_init} v(xdut.xuv.qb)={vdd*(1-ok_init)}
.ic v(xdut.xuv.lw)={vdd*ok_init} v(xdut.xuv.lwb)={vdd*(1-ok_init)}
.param hold_init=1.65 ok_init=1
