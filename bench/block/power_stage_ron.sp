* power_stage alone: high-side on-resistance with 30 mA drawn from SW, all four segments on
vpvdd pvdd 0 {vdd}
vvddh vddh 0 {vdd}
vrail bst sw 4.2
* high side on (HIN at SW), low side off (LIN at VDDH), bootstrap switch off
vhin0 hin0 sw 0
vhin1 hin1 sw 0
vlin0 lin0 0 {vdd}
vlin1 lin1 0 {vdd}
vpg pg 0 {vdd}
iload sw 0 30m
xdut hin0 hin1 lin0 lin1 pg bst sw lg0 pvdd vddh 0 power_stage
.control
set num_threads=1
op
let high_side_ohm = (v(pvdd) - v(sw)) / 30m
print high_side_ohm
.endc
.end
