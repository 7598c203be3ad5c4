* uvlo loop stability, bandgap and ibias loops

vsup vsup_src 0 {vdd}
lsup vsup_src vsup_l 1n
rsup vsup_l vddh 0.1
ven en_src 0 {vdd}
ren en_src en 500
vlon lon 0 0
vsw sw 0 0
vbst bst 0 4.2

* RANGE high (fast range); it only sets the preset of the hold, which is off here
xuvlo en lon bst sw vref ibias bgood setpoint ok vddh 0 vddh uvlo

* ibias into the diode-connected pfet of nonoverlap
xload ibias ibias vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cibias ibias 0 50f

* each loop is cut at the gate its amplifier drives. a current is injected there and
* the amplifier's share is read across its 5 um test resistor, whose value comes from
* the replica below. the amplifier output is a current source, so this ratio is the
* loop gain.
iinjbg 0 xuvlo.vgm dc 0 ac 1
iinjib 0 xuvlo.vg dc 0 ac 0
vreplica replica 0 1
xreplica replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=5 mult=1

.control
set num_threads=1
op
let vref_op = v(vref)
if vref_op < 1.0
  echo "error: bandgap did not start in the operating point"
  quit 1
end
if vref_op > 1.4
  echo "error: bandgap did not settle in the operating point"
  quit 1
end
let rtest = -1 / i(vreplica)
set rtest = "$&rtest"

* bandgap loop
ac dec 40 100 1g
let idrive = (v(xuvlo.vpo) - v(xuvlo.vgm)) / $rtest
let loopgain = -idrive / (1 + idrive)
let gain_db = vdb(loopgain)
let phase_deg = cph(loopgain) * 180 / pi
let dc_gain_bg = -1
let fc_bg = -1
meas ac dc_gain_bg find gain_db at=100
meas ac fc_bg when gain_db=0 fall=1
if fc_bg < 0
  echo "error: bandgap loop gain never crosses 0 dB"
  quit 1
end
let pm_phase_bg = -1000
meas ac pm_phase_bg find phase_deg at=fc_bg
if pm_phase_bg < -900
  echo "error: bandgap phase not found"
  quit 1
end
let pm_bg = 180 + pm_phase_bg
set pm_bg = "$&pm_bg"
set fc_bg = "$&fc_bg"
set dc_bg = "$&dc_gain_bg"

* ibias loop
alter iinjbg acmag = 0
alter iinjib acmag = 1
ac dec 40 100 1g
let idrive = (v(xuvlo.vgo) - v(xuvlo.vg)) / $rtest
let loopgain = -idrive / (1 + idrive)
let gain_db = vdb(loopgain)
let phase_deg = cph(loopgain) * 180 / pi
let dc_gain_ib = -1
let fc_ib = -1
meas ac dc_gain_ib find gain_db at=100
meas ac fc_ib when gain_db=0 fall=1
if fc_ib < 0
  echo "error: ibias loop gain never crosses 0 dB"
  quit 1
end
let pm_phase_ib = -1000
meas ac pm_phase_ib find phase_deg at=fc_ib
if pm_phase_ib < -900
  echo "error: ibias phase not found"
  quit 1
end
let pm_ib = 180 + pm_phase_ib

let pm_min = pm_ib
if $pm_bg < pm_ib
  let pm_min = $pm_bg
end
echo "phase_margin_bandgap_deg = $pm_bg"
echo "crossover_bandgap_hz = $fc_bg"
echo "dc_gain_bandgap_db = $dc_bg"
echo "phase_margin_ibias_deg = $&pm_ib"
echo "crossover_ibias_hz = $&fc_ib"
echo "dc_gain_ibias_db = $&dc_gain_ib"
echo "phase_margin_min_deg = $&pm_min"
.endc
.end
