hs_driver and power_stage block testbench
.include header.spice

.param vs=5 period=250n t0=20n duty=0.5 dead=2.5n
.param tdhs=1.0n tdls=0.4n
.param okon=1 rail0=4.2 qset=0 tank=1 hold=0 stopon=0 regon=0

* nonoverlap stand-in timing, referred to the rising edge of HI
.param tlr='tdhs-tdls-dead' tlf='tdhs+dead-tdls'
.param thigh='hold ? 20*period : duty*period' per='hold ? 40*period : period'
.param tlon='period*(1-duty)+tlr-tlf-2n'

* tank preset at t = 0 for the steady state of the chosen duty
.param wc='2*3.14159265*4e6' i1='tank*2*vs/(3.14159265*100)*sin(3.14159265*duty)'
.param phase='wc*(-t0-duty*period/2)'
.param il0='i1*cos(phase)' vc0='tank*(duty*vs+i1/(wc*19.9p)*sin(phase))'

* supplies
vvddh vddh_s 0 {vs}
rvddh vddh_s vddh_r 0.1
lvddh vddh_r vddh 1n
vpvdd pvdd_s 0 {vs}
rpvdd pvdd_s pvdd_r 0.1
lpvdd pvdd_r pvdd 1n

* commands
vhi hi 0 pulse(0 {vs} {t0} 0.2n 0.2n {thigh-0.2n} {per})
vlin lin 0 pulse(0 {vs} {t0+tlr} 0.2n 0.2n {thigh+tlf-tlr-0.2n} {per})
vlon lon 0 pulse(0 {vs*(1-hold)} {t0+duty*period+tlf+1.5n} 0.2n 0.2n {tlon} {period})
vok ok 0 pwl(0 {okon*vs} 1u {okon*vs} 1.0002u {vs})
vstop stop stopx {stopon*vs}
vrange range 0 {vs}

* rail regulation stand-in, STOP when the rail passes 4.22 V about 0.3 ns late
bstop stopr 0 v={regon*vs}*0.5*(1+tanh((v(bst)-v(sw)-4.22)/0.01))
rstop stopr stopx 200
cstop stopx 0 1p

* device under test
xhs hi lon ok stop range pg bst sw hin0 hin1 vddh 0 hs_driver
xps hin0 hin1 lin lin pg bst sw lg0 pvdd vddh 0 power_stage

* series tank into 100 ohm
ltank sw t1 79.6u
ctank t1 t2 19.9p
rload t2 0 100

* the two sources preset the tank current and capacitor voltage in the
* operating point and are gone 10 ps later
ipresetl t1 sw pwl(0 {il0} 10p 0)
ipresetc 0 t2 pwl(0 {-vc0/100} 10p 0)

.ic v(bst)={rail0} v(sw)=0
.ic v(xhs.q0)={qset} v(xhs.q0b)={rail0-qset} v(xhs.q1)={qset} v(xhs.q1b)={rail0-qset}

.save v(hi) v(lon) v(lin) v(sw) v(bst) v(pg) v(vddh) v(lg0) v(xps.hg0) v(xps.hg1) v(ok)
.save i(vpvdd) i(vvddh)

.control
set num_threads=1

* normal switching at 50% and 95% duty, rail preset to 4.2 V
foreach d 50 95
  alterparam duty=0.$d
  reset
  tran 10p 780n
  let hgs = v(xps.hg0) - v(sw)
  let rail = v(bst) - v(sw)
  let pgb = v(pg) - v(bst)
  let vgsb = abs(v(pg) - v(bst))
  let vgdb = abs(v(pg) - v(vddh))
  meas tran dr trig v(hi) val=2.5 rise=1 td=265n targ hgs val=2.0 rise=1 td=265n
  meas tran df trig v(hi) val=2.5 fall=1 td=265n targ hgs val=2.0 fall=1 td=265n
  meas tran hr trig hgs val=0.42 rise=1 td=265n targ hgs val=3.78 rise=1 td=265n
  meas tran hf trig hgs val=3.78 fall=1 td=265n targ hgs val=0.42 fall=1 td=265n
  meas tran lr trig v(lg0) val=0.5 rise=1 td=265n targ v(lg0) val=4.5 rise=1 td=265n
  meas tran lf trig v(lg0) val=4.5 fall=1 td=265n targ v(lg0) val=0.5 fall=1 td=265n
  meas tran pr trig v(lon) val=2.5 rise=1 td=265n targ pgb val=3 rise=1 td=265n
  meas tran pf trig v(lon) val=2.5 fall=1 td=265n targ pgb val=0.5 fall=1 td=265n
  meas tran pgmax max pgb from=265n to=780n
  meas tran vgsmax max vgsb from=25n to=780n
  meas tran vgdmax max vgdb from=25n to=780n
  meas tran railend1 find rail when v(lon)=2.5 fall=1
  meas tran railend2 find rail when v(lon)=2.5 fall=2
  meas tran railend3 find rail when v(lon)=2.5 fall=3
  meas tran railpre2 find rail when v(lon)=2.5 rise=2
  meas tran railpre3 find rail when v(lon)=2.5 rise=3
  let hs_delay_rise_ns_$d = dr*1e9
  let hs_delay_fall_ns_$d = df*1e9
  let hg0_rise_ns_$d = hr*1e9
  let hg0_fall_ns_$d = hf*1e9
  let lg0_rise_ns_$d = lr*1e9
  let lg0_fall_ns_$d = lf*1e9
  let pg_rise_ns_$d = pr*1e9
  let pg_fall_ns_$d = pf*1e9
  let pg_over_bst_v_$d = pgmax
  let boot_vgs_max_v_$d = vgsmax
  let boot_vgd_max_v_$d = vgdmax
  let rail_end1_v_$d = railend1
  let rail_end2_v_$d = railend2
  let rail_end3_v_$d = railend3
  let rail_droop1_mv_$d = (railend1 - railpre2)*1e3
  let rail_droop2_mv_$d = (railend2 - railpre3)*1e3
  print hs_delay_rise_ns_$d hs_delay_fall_ns_$d hg0_rise_ns_$d hg0_fall_ns_$d lg0_rise_ns_$d lg0_fall_ns_$d
  print pg_rise_ns_$d pg_fall_ns_$d pg_over_bst_v_$d boot_vgs_max_v_$d boot_vgd_max_v_$d
  print rail_end1_v_$d rail_end2_v_$d rail_end3_v_$d rail_droop1_mv_$d rail_droop2_mv_$d
  destroy all
end

* 95% duty with the rail regulated by the stand-in
alterparam duty=0.95
alterparam regon=1
reset
tran 10p 780n
let rail = v(bst) - v(sw)
let vgsb = abs(v(pg) - v(bst))
let vgdb = abs(v(pg) - v(vddh))
meas tran rmax max rail from=265n to=780n
meas tran rmin min rail from=265n to=780n
meas tran vgsmax max vgsb from=25n to=780n
meas tran vgdmax max vgdb from=25n to=780n
meas tran railend2 find rail when v(lon)=2.5 fall=2
meas tran railpre3 find rail when v(lon)=2.5 rise=3
let rail_max_v_reg_95 = rmax
let rail_min_v_reg_95 = rmin
let rail_droop_mv_reg_95 = (railend2 - railpre3)*1e3
let boot_vgs_max_v_reg_95 = vgsmax
let boot_vgd_max_v_reg_95 = vgdmax
print rail_max_v_reg_95 rail_min_v_reg_95 rail_droop_mv_reg_95 boot_vgs_max_v_reg_95 boot_vgd_max_v_reg_95
destroy all
alterparam regon=0

* pump stopped, SW below VSS at 25% and above PVDD at 95%, the rail must hold
alterparam stopon=1
foreach d 25 95
  alterparam duty=0.$d
  reset
  tran 10p 520n
  let rail = v(bst) - v(sw)
  meas tran swmin min v(sw) from=25n to=520n
  meas tran swmax max v(sw) from=25n to=520n
  meas tran rs find rail at=25n
  meas tran re find rail at=515n
  let sw_min_v_stop_$d = swmin
  let sw_max_v_stop_$d = swmax
  let rail_start_v_stop_$d = rs
  let rail_end_v_stop_$d = re
  print sw_min_v_stop_$d sw_max_v_stop_$d rail_start_v_stop_$d rail_end_v_stop_$d
  destroy all
end
alterparam stopon=0

* high side held on for 1 us, SW high with LON low throughout
alterparam duty=0.5
alterparam hold=1
alterparam tank=0
reset
tran 10p 1.05u
let rail = v(bst) - v(sw)
meas tran railh0 find rail at=45n
meas tran railh1 find rail at=1.045u
let rail_hold_start_v = railh0
let rail_hold_end_v = railh1
let rail_hold_droop_mv_per_us = (railh0 - railh1)*1e3
print rail_hold_start_v rail_hold_end_v rail_hold_droop_mv_per_us
destroy all

* start-up, rail near empty, both latches set, OK low for 1 us
alterparam hold=0
alterparam okon=0
alterparam rail0=0.8
alterparam qset=0.8
reset
tran 10p 1.3u
let hgs = v(xps.hg0) - v(sw)
let rail = v(bst) - v(sw)
let both = (hgs gt 0.5) * (v(lg0) gt 0.5)
let ipvdd = abs(i(vpvdd))
meas tran overlap integ both from=0 to=1.3u
meas tran ipk max ipvdd from=1n to=1u
meas tran ipkrun max ipvdd from=1u to=1.3u
meas tran railok find rail at=1u
meas tran hgfirst when hgs=2.0 rise=1
let startup_overlap_ns = overlap*1e9
let startup_ipvdd_peak_ma = ipk*1e3
let run_ipvdd_peak_ma = ipkrun*1e3
let startup_rail_at_ok_v = railok
let startup_first_hg0_us = hgfirst*1e6
print startup_overlap_ns startup_ipvdd_peak_ma run_ipvdd_peak_ma startup_rail_at_ok_v startup_first_hg0_us
.endc
.end
