* series LC tuned to the carrier, loaded Q of 20, into rload
vsense sw sw_meter 0
sload sw_meter tank_in load_on 0 load_switch
vload_on load_on 0 pwl(0 0 10p 1)
ltank tank_in tank_mid {20*rload/(2*pi*fc)}
ctank tank_mid tank_out {1/(2*pi*fc*20*rload)}
rtank tank_out 0 {rload}
.model load_switch sw vt=0.5 vh=0 ron=1m roff=1e12

* steady-state preset at t = 0: the tank current flows through a source across the
* inductor while the load is still disconnected, and hands over to the switch node
ipreset tank_mid tank_in pwl(0 {tank_i0} 10p 0)
.ic v(tank_mid)={tank_vc0} v(sw)={sw_init} v(xdut.bst)={sw_init+rail_init}
* the high-side latches start reset (high side off, SW low) unless hs_init is 1,
* so that the operating point agrees with the preset of SW
.ic v(xdut.xhs.q0)={sw_init+rail_init*hs_init} v(xdut.xhs.q0b)={sw_init+rail_init*(1-hs_init)}
+ v(xdut.xhs.q1)={sw_init+rail_init*hs_init} v(xdut.xhs.q1b)={sw_init+rail_init*(1-hs_init)}

* fundamental of the switch node, centred on tcentre
.param swing={2*vdd/pi*sin(pi*duty)}
.param tcentre={tdin+delay_guess+duty*period/2}
.param tank_i0={swing/rload*cos(2*pi*fc*tcentre)}
.param tank_vc0={duty*vdd-20*swing*sin(2*pi*fc*tcentre)}
.param rail_init=4.2 sw_init=0 hs_init=0 delay_guess=10n pi=3.141592653589793
