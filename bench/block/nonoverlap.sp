nonoverlap block testbench
.include header.spice
.param vdd=5.0 vddl=1.8

* supplies, the level shifter on its own so that the cell current reads alone
vh vh0 0 {vdd}
lh vh0 vh1 1n
rh vh1 vddh 0.1
vs vs0 0 {vdd}
ls vs0 vs1 1n
rs vs1 vdds 0.1
vl vl0 0 {vddl}
ll vl0 vl1 1n
rl vl1 vddl 0.1

* on-chip decoupling, its series resistance damps the 1 nH leads
cdh vddh dh1 20p
rdh dh1 0 1
cds vdds ds1 20p
rds ds1 0 1
cdl vddl dl1 20p
rdl dl1 0 1

* input through a level shifter
vin pwm_src 0 pulse(0 {vddl} 100n 0.2n 0.2n 124.8n 250n)
* 5% then 95% duty, swapped in for the shortest-pulse run
vshort short_src 0 pwl(0 0 100n 0 100.2n {vddl} 112.5n {vddl} 112.7n 0 200n 0 200.2n {vddl} 350n {vddl} 350.2n 0 362.5n 0 362.7n {vddl})
rshort short_src pwm_in 1meg
rin pwm_src pwm_in 50
xls pwm_in pwm pwm_n vddl vdds 0 level_shifter

* stand-ins for the other level shifters and uvlo
ven en 0 pulse(0 {vdd} 30n 0.2n 0.2n 1 2)
vbg bgood 0 {vdd}
vrange range 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
ib ibias 0 10u

xno pwm en range trim0 trim1 trim2 bgood ibias lg0 hi lin0 lin1 lon vddh 0 nonoverlap

* hs_driver stand-in, an ideal 3 ns delay from HI to HG0 with 50 fF on HI
chi hi 0 50f
ehs hs_a 0 hi 0 1
rhs hs_a hs_b 50
ths hs_b 0 hs_c 0 z0=50 td=3n
rht hs_c 0 50
ehg hg0 0 hs_c 0 2

* power_stage stand-in, segment 0 last stage into 0.6 pF, and segments 1 to 3 as 0.9 pF
vd vd0 0 {vdd}
ld vd0 vd1 1n
rd vd1 vdrv 0.1
cdd vdrv dd1 20p
rdd dd1 0 1
clin0 lin0 0 0.3p
xmn lg0 lin0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xmp lg0 lin0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
clg0 lg0 0 0.6p
clin1 lin1 0 0.9p
clon lon 0 50f

.control
set num_threads=1
let vdd = 5.0
let half = vdd / 2

* dead time at codes 0, 4 and 7, fast range
alter vrange dc = 5.0
foreach code 0 4 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 2 * floor($code / 2)
  alter vt2 dc = b2 * vdd
  alter vt1 dc = b1 * vdd
  alter vt0 dc = b0 * vdd
  tran 50p 500n 190n
  let dta = -1e-9
  let dtb = -1e-9
  meas tran dta trig v(lg0) val=0.5 fall=1 td=340n targ v(hg0) val=0.5 rise=1 td=340n
  meas tran dtb trig v(hg0) val=0.5 fall=1 td=215n targ v(lg0) val=0.5 rise=1 td=215n
  let dta = dta * 1e9
  let dtb = dtb * 1e9
  echo "deadtime_ns_lg0_to_hg0_fast_code$code = $&dta"
  echo "deadtime_ns_hg0_to_lg0_fast_code$code = $&dtb"
end

* delays and current at code 4, fast range
alter vt2 dc = 5.0
alter vt1 dc = 0
alter vt0 dc = 0
tran 50p 500n 190n
let ivddh = 1
meas tran ivddh avg i(vh) from=225n to=475n
let ivddh = -ivddh * 1e6
echo "ivddh_4mhz_fast_code4_ua = $&ivddh"
let d1 = -1e-9
let d2 = -1e-9
let d3 = -1e-9
let d4 = -1e-9
meas tran d1 trig v(pwm) val=half rise=1 td=340n targ v(hi) val=half rise=1 td=340n
meas tran d2 trig v(pwm) val=half fall=1 td=215n targ v(hi) val=half fall=1 td=215n
meas tran d3 trig v(pwm) val=half fall=1 td=215n targ v(lin0) val=half fall=1 td=215n
meas tran d4 trig v(pwm) val=half rise=1 td=340n targ v(lon) val=half fall=1 td=340n
let d1 = d1 * 1e9
let d2 = d2 * 1e9
let d3 = d3 * 1e9
let d4 = d4 * 1e9
echo "pwm_to_hi_rise_fast_ns = $&d1"
echo "pwm_to_hi_fall_fast_ns = $&d2"
echo "pwm_to_lin0_fall_fast_ns = $&d3"
echo "pwm_to_lon_fall_fast_ns = $&d4"

* LON against the low-side gate
let high = 0.9 * vdd
let lonv = -1
let lonl = -1e-9
meas tran lonv find v(lg0) when v(lon)=half rise=1 td=215n
meas tran lonl trig v(lon) val=half fall=1 td=340n targ v(lg0) val=high fall=1 td=340n
let lonl = lonl * 1e9
echo "lg0_at_lon_rise_v = $&lonv"
echo "lon_fall_to_lg0_fall_ns = $&lonl"

* dead time at codes 0, 4 and 7, low range
alter vrange dc = 0
foreach code 0 4 7
  let b2 = floor($code / 4)
  let b1 = floor($code / 2) - 2 * b2
  let b0 = $code - 2 * floor($code / 2)
  alter vt2 dc = b2 * vdd
  alter vt1 dc = b1 * vdd
  alter vt0 dc = b0 * vdd
  tran 50p 500n 190n
  let dta = -1e-9
  let dtb = -1e-9
  meas tran dta trig v(lg0) val=0.5 fall=1 td=340n targ v(hg0) val=0.5 rise=1 td=340n
  meas tran dtb trig v(hg0) val=0.5 fall=1 td=215n targ v(lg0) val=0.5 rise=1 td=215n
  let dta = dta * 1e9
  let dtb = dtb * 1e9
  echo "deadtime_ns_lg0_to_hg0_low_code$code = $&dta"
  echo "deadtime_ns_hg0_to_lg0_low_code$code = $&dtb"
end

* delays and current at code 4, low range
alter vt2 dc = 5.0
alter vt1 dc = 0
alter vt0 dc = 0
tran 50p 500n 190n
let ivddh = 1
meas tran ivddh avg i(vh) from=225n to=475n
let ivddh = -ivddh * 1e6
echo "ivddh_4mhz_low_code4_ua = $&ivddh"
let d1 = -1e-9
let d2 = -1e-9
let d3 = -1e-9
let d4 = -1e-9
meas tran d1 trig v(pwm) val=half rise=1 td=340n targ v(hi) val=half rise=1 td=340n
meas tran d2 trig v(pwm) val=half fall=1 td=215n targ v(hi) val=half fall=1 td=215n
meas tran d3 trig v(pwm) val=half fall=1 td=215n targ v(lin0) val=half fall=1 td=215n
meas tran d4 trig v(pwm) val=half rise=1 td=340n targ v(lon) val=half fall=1 td=340n
let d1 = d1 * 1e9
let d2 = d2 * 1e9
let d3 = d3 * 1e9
let d4 = d4 * 1e9
echo "pwm_to_hi_rise_low_ns = $&d1"
echo "pwm_to_hi_fall_low_ns = $&d2"
echo "pwm_to_lin0_fall_low_ns = $&d3"
echo "pwm_to_lon_fall_low_ns = $&d4"

* power_stage stand-in check, LIN0 to LG0 at half supply
let s1 = -1e-9
let s2 = -1e-9
meas tran s1 trig v(lin0) val=half rise=1 td=340n targ v(lg0) val=half fall=1 td=340n
meas tran s2 trig v(lin0) val=half fall=1 td=215n targ v(lg0) val=half rise=1 td=215n
let s1 = s1 * 1e9
let s2 = s2 * 1e9
echo "standin_lin0_to_lg0_fall_ns = $&s1"
echo "standin_lin0_to_lg0_rise_ns = $&s2"

* shortest pulses, 12.5 ns high then 12.5 ns low, code 4, fast range
alter vrange dc = 5.0
alter vt2 dc = 5.0
alter vt1 dc = 0
alter vt0 dc = 0
alter rin = 1meg
alter rshort = 50
tran 50p 450n 90n
let w1 = -1e-9
let w2 = -1e-9
meas tran w1 trig v(hg0) val=half rise=1 td=90n targ v(hg0) val=half fall=1 td=90n
meas tran w2 trig v(lg0) val=half rise=1 td=340n targ v(lg0) val=half fall=1 td=340n
let w1 = w1 * 1e9
let w2 = w2 * 1e9
echo "hg0_width_5pct_ns = $&w1"
echo "lg0_width_95pct_ns = $&w2"
let dtp = -1e-9
let dtq = -1e-9
meas tran dtp trig v(lg0) val=0.5 fall=1 td=90n targ v(hg0) val=0.5 rise=1 td=90n
meas tran dtq trig v(hg0) val=0.5 fall=1 td=340n targ v(lg0) val=0.5 rise=1 td=340n
let dtp = dtp * 1e9
let dtq = dtq * 1e9
echo "deadtime_lg0_to_hg0_5pct_ns = $&dtp"
echo "deadtime_hg0_to_lg0_95pct_ns = $&dtq"

* BGOOD low and no bias current, PWM still running
alter rshort = 1meg
alter rin = 50
alter vbg dc = 0
alter ib dc = 0
tran 50p 500n 40n
meas tran off_hi max v(hi) from=40n to=500n
meas tran off_lin0 min v(lin0) from=40n to=500n
meas tran off_lin1 min v(lin1) from=40n to=500n
meas tran off_lon max v(lon) from=40n to=500n
meas tran off_i avg i(vh) from=225n to=475n
let off_i = -off_i * 1e6
echo "disabled_hi_max_v = $&off_hi"
echo "disabled_lin0_min_v = $&off_lin0"
echo "disabled_lin1_min_v = $&off_lin1"
echo "disabled_lon_max_v = $&off_lon"
echo "disabled_ivddh_ua = $&off_i"
.endc
.end
