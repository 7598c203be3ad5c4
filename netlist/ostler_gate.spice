* ostler_gate top level
.subckt ostler_gate PWM EN RANGE TRIM0 TRIM1 TRIM2 SW PVDD VDDH VDDL VSS

* input level shifters
xls_pwm PWM PWM_H PWM_HB VDDL VDDH VSS level_shifter
xls_en EN EN_H EN_HB VDDL VDDH VSS level_shifter
xls_range RANGE RANGE_H RANGE_HB VDDL VDDH VSS level_shifter
xls_trim0 TRIM0 TRIM0_H TRIM0_HB VDDL VDDH VSS level_shifter
xls_trim1 TRIM1 TRIM1_H TRIM1_HB VDDL VDDH VSS level_shifter
xls_trim2 TRIM2 TRIM2_H TRIM2_HB VDDL VDDH VSS level_shifter

* dead time and low-side pre-drivers
xnov PWM_H EN_H RANGE_H TRIM0_H TRIM1_H TRIM2_H BGOOD IBIAS LG0 HI LIN0 LIN1 LON VDDH VSS nonoverlap

* floating side, pump and bootstrap capacitor
xhs HI LON OK SETPOINT RANGE_H PG BST SW HIN0 HIN1 VDDH VSS hs_driver

* totem pole and bootstrap switch
xps HIN0 HIN1 LIN0 LIN1 PG BST SW LG0 PVDD VDDH VSS power_stage
* junctions of the deep n-well at BST; the extraction holds their area capacitance
* but not their diodes, so about 60 fF is counted twice
cdpw BST SW 0.049p
xdnw VSS BST sky130_fd_pr__model__parasitic__diode_ps2dn area=572.4 perim=96.4

* bias, rail sense and lockout
xuv EN_H LON BST SW VREF IBIAS BGOOD SETPOINT OK VDDH VSS RANGE_H uvlo

* wire load estimates between blocks
cw_hi HI VSS 30f
cw_lon LON VSS 40f
cw_ok OK VSS 30f
cw_setpoint SETPOINT VSS 30f
cw_bgood BGOOD VSS 40f
cw_ibias IBIAS VSS 20f
cw_lin0 LIN0 VSS 20f
cw_lin1 LIN1 VSS 40f
cw_lg0 LG0 VSS 20f
cw_hin0 HIN0 VSS 20f
cw_hin1 HIN1 VSS 40f
cw_pg PG VSS 20f

.ends
