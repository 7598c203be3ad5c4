* uvlo block testbench
.include header.spice

* supply
vsup vsup_src 0 5
lsup vsup_src vsup_l 1n
rsup vsup_l vddh 0.1

* enable from a level shifter output stand-in
ven en_src 0 pwl(0 0 0.5u 0 0.5002u 5 55.6u 5 55.6002u 0)
ren en_src en 500

* lon from a nonoverlap output stand-in, 4 MHz, then one pulse for the fast ramp
vlon lon_src 0 pulse(0 5 4.005u 0.2n 0.2n 99.8n 250n 201)
rlon lon_src lon 500

* cboot plates: sw at 0.1 V during LON to show the plate sense, then the stress case
vsw sw_pulse 0 pulse(0.1 5 4.11u 1n 1n 133n 250n 200)
vsw2 sw_src sw_pulse pwl(0 0 54.2u 0 54.21u 5.7)
rsw sw_src sw 1
vrail bst_src sw_src pwl(0 3.3 4u 3.3 28u 4.5 52u 3.3 53.8u 4.0 54.04u 4.0 54.0425u 4.5 54.2u 4.5 54.21u 4.7)
rbst bst_src bst 1

xuvlo en lon bst sw vref ibias bgood stop ok vddh 0 uvlo

* ibias into the diode-connected pfet of nonoverlap
vibias ibias_d ibias 0
xload ibias_d ibias_d vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cibias ibias_d 0 50f

* gate loads of nonoverlap and hs_driver
cbgood bgood 0 20f
cstop stop 0 20f
cok ok 0 20f

.control
set num_threads=1
save v(en) v(lon) v(bst) v(sw) v(vref) v(bgood) v(stop) v(ok) i(vsup) i(vrail) i(vibias)
tran 1n 57u

* start-up
meas tran ien_low avg i(vsup) from=0.1u to=0.45u
meas tran vref_v find v(vref) at=3.8u
meas tran ibias_a avg i(vibias) from=3u to=3.9u
meas tran ivddh_idle avg i(vsup) from=3u to=3.9u
meas tran bgood_delay trig v(en) val=2.5 rise=1 targ v(bgood) val=2.5 rise=1
meas tran vref_at_bgood find v(vref) when v(bgood)=2.5 rise=1

* slow rail ramp with lon pulses, 12.5 mV a period
let rail = v(bst) - v(sw)
meas tran ivddh_lon avg i(vsup) from=4u to=28u
meas tran ibst_lon avg i(vrail) from=4u to=28u

* stop at the rise of lon, worst case over the slow ramp
let stop_at_lon_rise = 0
let pulse = 1
while pulse <= 96
  let tsample = 4.005e-6 + (pulse - 1) * 250e-9 + 0.5e-9
  meas tran stop_edge find v(stop) at=$&tsample
  if stop_edge > stop_at_lon_rise
    let stop_at_lon_rise = stop_edge
  end
  let pulse = pulse + 1
end

* threshold from the first pulse that ends with STOP high
let pulse = 0
let found = -1
while pulse < 96
  let tsample = 4.005e-6 + pulse * 250e-9 + 95e-9
  meas tran stop_late find v(stop) at=$&tsample
  if stop_late > 2.5
    let found = pulse
    let pulse = 1000
  end
  let pulse = pulse + 1
end
if found < 0
  echo "error: STOP never rose on the ramp"
  quit 1
end
let tstart = 4.005e-6 + found * 250e-9
let tend = tstart + 100e-9
let t_stop = -1
meas tran t_stop when v(stop)=2.5 rise=1 from=$&tstart to=$&tend
if t_stop < 0
  let t_stop = tstart
end
meas tran stop_threshold find rail at=$&t_stop

meas tran t_okrise when v(ok)=2.5 rise=1 from=4u
meas tran ok_rise find rail at=t_okrise
meas tran t_okfall when v(ok)=2.5 fall=1 from=4u
meas tran ok_fall find rail at=t_okfall
meas tran ok_min_up min v(ok) from=t_okrise to=28u

* fast ramp, 0.2 V/ns from 4.0 V, 35 ns into the last pulse
let thr = stop_threshold
meas tran t_cross when rail=$&thr rise=1 from=54.0u
let t_stopfast = -1
meas tran t_stopfast when v(stop)=2.5 rise=1 from=54.03u to=54.11u
let stop_delay = -1
if t_stopfast > 0
  let stop_delay = t_stopfast - t_cross
end

* bst at 10.5 V, sw at 5.8 V, lon low
meas tran bst_v avg v(bst) from=55u to=55.5u
meas tran sw_v avg v(sw) from=55u to=55.5u
meas tran ibst_high avg i(vrail) from=55u to=55.5u

* enable falling
meas tran bgood_fall trig v(en) val=2.5 fall=1 targ v(bgood) val=2.5 fall=1
meas tran ien_low_end avg i(vsup) from=56.5u to=57u
meas tran ok_max_off max v(ok) from=55.7u to=57u
meas tran stop_max_off max v(stop) from=55.7u to=57u

echo
echo "vref_v = $&vref_v"
let bgood_delay_us = bgood_delay * 1e6
echo "bgood_delay_us = $&bgood_delay_us"
echo "vref_at_bgood_v = $&vref_at_bgood"
let ibias_ua = ibias_a * 1e6
echo "ibias_ua = $&ibias_ua"
let ivddh_idle_ua = -ivddh_idle * 1e6
echo "ivddh_idle_ua = $&ivddh_idle_ua"
let ivddh_lon_ua = -ivddh_lon * 1e6
echo "ivddh_lon_ua = $&ivddh_lon_ua"
let ibst_lon_ua = -ibst_lon * 1e6
echo "ibst_lon_ua = $&ibst_lon_ua"
let ien_low_na = -ien_low * 1e9
echo "ien_low_na = $&ien_low_na"
echo "stop_at_lon_rise_v = $&stop_at_lon_rise"
echo "stop_threshold_v = $&stop_threshold"
echo "ok_rise_v = $&ok_rise"
echo "ok_fall_v = $&ok_fall"
echo "ok_min_while_up_v = $&ok_min_up"
let stop_delay_ns = stop_delay * 1e9
echo "stop_delay_ns = $&stop_delay_ns"
echo "bst_v = $&bst_v"
echo "sw_v = $&sw_v"
let ibst_high_na = -ibst_high * 1e9
echo "ibst_high_na = $&ibst_high_na"
let bgood_fall_ns = bgood_fall * 1e9
echo "bgood_fall_ns = $&bgood_fall_ns"
let ien_low_end_na = -ien_low_end * 1e9
echo "ien_low_end_na = $&ien_low_end_na"
echo "ok_max_off_v = $&ok_max_off"
echo "stop_max_off_v = $&stop_max_off"
.endc
.end
