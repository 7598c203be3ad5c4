level_shifter block testbench
.include header.spice
.param vdd=5.0 vddl=1.8

* supplies, the load cell on its own
vh vh0 0 {vdd}
lh vh0 vh1 1n
rh vh1 vddh 0.1
vn vn0 0 {vdd}
ln vn0 vn1 1n
rn vn1 vddn 0.1
vl vl0 0 {vddl}
ll vl0 vl1 1n
rl vl1 vddl 0.1

* on-chip decoupling, its series resistance damps the 1 nH leads
cdh vddh dh1 20p
rdh dh1 0 1
cdn vddn dn1 20p
rdn dn1 0 1
cdl vddl dl1 20p
rdl dl1 0 1

* 4 MHz input from 50 ohm
vin in_src 0 pulse(0 {vddl} 100n 0.2n 0.2n 124.8n 250n)
rin in_src in 50

xls in out outb vddl vddh 0 level_shifter

* load, one nonoverlap PWM input and 20 fF of wire
cwire out 0 20f
xno out vddn vddn 0 0 vddn vddn ibias lg0 hi lin0 lin1 lon vddn 0 nonoverlap
ib ibias 0 10u
rlg lg0 0 10k
chi hi 0 50f
clin0 lin0 0 0.3p
clin1 lin1 0 0.9p
clon lon 0 50f

.control
set num_threads=1
let vdd = 5.0
let vddl = 1.8
let half = vdd / 2
let halfl = vddl / 2
tran 20p 400n 90n

let tr = -1e-9
let tf = -1e-9
let tbr = -1e-9
let tbf = -1e-9
meas tran tr trig v(in) val=halfl rise=1 td=90n targ v(out) val=half rise=1 td=90n
meas tran tf trig v(in) val=halfl fall=1 td=90n targ v(out) val=half fall=1 td=90n
meas tran tbr trig v(in) val=halfl fall=1 td=90n targ v(outb) val=half rise=1 td=90n
meas tran tbf trig v(in) val=halfl rise=1 td=90n targ v(outb) val=half fall=1 td=90n
let tr = tr * 1e9
let tf = tf * 1e9
let tbr = tbr * 1e9
let tbf = tbf * 1e9
echo "delay_out_rise_ns = $&tr"
echo "delay_out_fall_ns = $&tf"
echo "delay_outb_rise_ns = $&tbr"
echo "delay_outb_fall_ns = $&tbf"

let ih = 1
let il = 1
let iq = 1
meas tran ih avg i(vh) from=100n to=350n
meas tran il avg i(vl) from=100n to=350n
meas tran iq avg i(vh) from=300n to=340n
let ih = -ih * 1e6
let il = -il * 1e6
let iq = -iq * 1e9
echo "ivddh_4mhz_ua = $&ih"
echo "ivddl_4mhz_ua = $&il"
echo "ivddh_static_na = $&iq"
.endc
.end
