# ostler-gate

ostler-gate is a half-bridge gate driver on SKY130 for the powerline transmit pin of a metering microcontroller. It turns a 1.8 V PWM stream into a 5 V switch node through an NMOS-only totem pole of nfet_g5v0d10v5 devices. The high side is driven from a floating rail on a bootstrap capacitor that an NMOS switch recharges while the low side is on. The switch gate PG is lifted above the rail by a charge pump clocked by the carrier, after the charge-pump bootstrap of the thesis on integrated wide-band Class-D line drivers (Chapter 4, Sections 4.2.1 and 4.3.1). The pump is clamped: PG rises at most two replica thresholds above a set point SETPOINT, so the switch acts as a follower whose recharge ends at a level set by SETPOINT. A sampled loop holds the rail between 4.20 and 4.30 V: at the start of each recharge the rail is sampled across the CBOOT plates, and SETPOINT moves one step a period, a small step near the thresholds and a larger one beyond them. An undervoltage comparator holds the high side off until the rail is valid. Two ranges are pin-selected: four segments at 4 MHz into 100 ohm, or one segment at 1 MHz into 400 ohm.

```
        VDDL              VDDH domain (ground referenced)                      floating domain (BST over SW)
PWM ──► level_shifter ──► nonoverlap ──HI──► hs_driver: pulses ══cascoded set/reset══► latch, pre-driver ──HIN0/1──┐
EN, RANGE, TRIM0..2 ──► level_shifter ─┘ │                                                                       ▼
                                         ├──LIN0/1─────────────────────────────────────────────────────► power_stage ──► SW
                                         └──LON──► hs_driver: pump, replica clamp ──PG──► bootstrap switch ──► CBOOT
uvlo: bandgap, IBIAS, BGOOD ──► nonoverlap      uvlo: rail sampled at the CBOOT plates after each recharge ──SETPOINT, OK──► hs_driver
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| PWM | in | VDDL | PWM stream, high turns the high side on |
| EN | in | VDDL | enable; low turns both sides off and stops bias and pump |
| RANGE | in | VDDL | high selects the fast range (four segments), low the low range (segment 0) |
| TRIM0, TRIM1, TRIM2 | in | VDDL | dead-time code, TRIM2 most significant, a higher code gives a longer dead time |
| SW | out | 0 to PVDD | switch node |
| PVDD | supply | 4.5 to 5.25 V | high-side drains |
| VDDH | supply | 4.5 to 5.25 V | drivers, pump, bias, bootstrap switch |
| VDDL | supply | 1.62 to 1.98 V | input stages of the level shifters |
| VSS | ground | 0 | the one ground and substrate tie |

## Use

Two commands set up the tools and run the main job, and run the tests:

```
python3 -m pip install -r requirements.txt && make typ
make test
```

`make typ` netlists the schematics, draws and extracts power_stage, and runs the whole circuit at the typical corner (efficiency and driver loss in the fast range, efficiency in the low range, and the function bench over five duty cycles in each range), twelve runs side by side, and prints each figure with its row's verdict. Its last line names the rows that missed; it fails only when a run could not simulate. On commit b4773e0, with the extracted core, it took 6 minutes on eight cores (42 CPU-minutes, on a fresh clone after its `.ci/run`) and ended with `rows missed at tt: none`. `make test` netlists the schematics and draws the layout from source, runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints the open items of signoff/pending. `make trim RANGE=fast` (or `RANGE=low`) is the production trim: it sweeps the eight dead-time codes at 27 C, prints the dead time against code and writes the chosen code to build/trim/RANGE.code.

The project needs `signoff`, the sign-off tool of this workplace, besides ngspice 45, xschem, Magic and the SKY130 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, which holds every figure not yet met and every part not yet built.

## Design

| Cell | Contents |
|---|---|
| level_shifter | VDDL input inverter of thin-oxide devices, cross-coupled pfet_g5v0d10v5 loads over nfet_g5v0d10v5 pull-downs, VDDH output buffers; six instances (PWM, EN, RANGE, TRIM0 to TRIM2) |
| nonoverlap | cross-coupled NOR pair with a current-starved delay cell in each feedback path, starved from IBIAS by an always-on leg of eight units, the three trim bits (4, 2, 1 units) and one fast-range unit; a low-side delay matched to the floating path; low-side pre-drivers (LIN1 held off in the low range); LON once LG0 is near VDDH |
| hs_driver | edge pulses on HI, gated by OK (and by RANGE for segments 1 to 3); three cascoded set and reset channels into 10 kohm floating loads, each node clamped to BST; reset-preferring NOR latches; a floating supply detector that keeps the pre-drivers off below about 2.1 V of rail; CBOOT of 160 cap_mim_m3_1 cells with 80 cap_mim_m3_2 cells stacked over them (435 pF); the PG pump, a 1.35 pF capacitor driven from LON through a 10 um pull-up so that PG rises in about 2 ns; the replica clamp, two diode-connected 80 um nfets from PG to SETPOINT behind a switch that PE turns on ahead of the pump edge; outside the pump pulse PG held at the lower of VDDH and BST |
| power_stage | four segments of 325 um high-side and 275 um low-side nfet_g5v0d10v5 (L 0.5 um), gates strapped as segment 0 (HG0, LG0) and segments 1 to 3 (HG1, LG1); last inverters with gate pull-downs; the 800 um bootstrap switch from VDDH to BST; 31 pF of PVDD decoupling; drawn in Magic, 346 by 99 um |
| uvlo | PNP bandgap with stacked mirrors and start-up (VREF 1.2 V, 2 pF, 10.6 mV one standard deviation over mismatch), 10 uA IBIAS, BGOOD after a settling delay and above a VDDH lockout (4.3 V rising, 4.1 V falling); a 5 kohm divider across the CBOOT plates that conducts only in a 5 ns window from the rise of LON, with taps for 3.5, 3.7, 4.20, 4.25 and 4.30 V of rail; SW through a pfet follower, a matched follower of VSS, and VREF through 3.7 kohm so that its hold takes the same switch charge, all sampled with the taps onto 0.2 pF holds about 1 ns after the divider starts; five comparators that subtract the sampled SW; the OK latch (set at 3.7 V, cleared at 3.5 V); three decision latches; a 2.9 ns step pulse that moves a 1 pF hold capacitor by a small packet, or a larger one beyond 50 mV once a latch has seen the first sample above 4.20 V; while BGOOD is low (EN low or the bandgap not yet settled), a preset of the hold to a PNP base-emitter voltage plus a PTAT drop (about 1.55 V at -40 C to 1.73 V at 85 C, 0.06 V more in the low range), the tap and SW holds cleared and the reference hold following VREF, so that OK and the loop's first decisions come from real samples, and SETPOINT lifted; and a pfet follower from the hold capacitor to SETPOINT with 20 pF |

The five cells are xschem schematics in xschem/, each with its symbol, drawn with wires and the reason for each size beside its device; `make netlists` netlists them into build/netlist. The top level netlist/ostler_gate.spice instantiates the cells and carries the wire loads between them and the junctions of the deep n-well at BST. power_stage is drawn by one Magic script, layout/power_stage.tcl (`make layout`): four equal segments side by side, each high-side device above its low-side device, the high-side devices in a deep n-well of their own at PVDD inside a substrate ring, the high-side last stages alone in a deep n-well at BST, the high-side gate pull-downs in a deep n-well of their own at PVDD with their p-well at SW, the bootstrap switch on the edge of the high-side well and the PVDD decoupling stacked over the pull-down resistors (doc/power_stage_layout.png, written by doc/power_stage_layout.py). Every whole-circuit bench simulates its extracted netlist (capacitance only), and signoff/power_stage.toml judges its DRC, LVS, area and high-side on-resistance on its own.

## Results

Figures from the spec check of the sign-off (`signoff run signoff/ostler_gate.toml --only spec`, eight cores) on the circuit of the commit that mended the reference over mismatch, run in a scratch copy of the project with the schematics' netlists before that commit was made. Every whole-circuit bench simulates power_stage from its extracted layout (capacitance only) and the other four cells from their schematics with estimated wire loads, so each figure below is marked extracted where the power stage is in the bench and schematic where it is not. Rows in bold are not met and stand in signoff/pending. The function and soa figures are the worst over both ranges and the duties of each row, and the startup figures the worst over both ranges.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| efficiency, fast range (%) | at least 85 | extracted | 93.3 | 94.2 | 93.0 | 93.9 |
| efficiency, low range (%) | at least 85 | extracted | 90.1 | 91.7 | 90.1 | 90.6 |
| driver loss, fast range (mW) | at most 10 at tt | extracted | 2.27 | | | |
| bad cycles, both ranges, 5% to 95% duty | 0 | extracted | 0 | 0 | 0 | 0 |
| falls of OK in the same runs | 0 | extracted | 0 | 0 | 0 | 0 |
| floating rail, lowest (V) | at least 4.0 | extracted | 4.160 | 4.190 | 4.036 | 4.183 |
| floating rail, highest (V) | at most 4.4 | extracted | 4.321 | 4.323 | 4.202 | 4.360 |
| **largest \|Vgs\| at 5.25 V (V)** | at most 5.5 | extracted | **6.09** | **6.07** | **6.12** | **6.07** |
| largest \|Vgd\| at 5.25 V (V) | at most 10.5 | extracted | 6.52 | 7.51 | 6.56 | 8.04 |
| largest \|Vds\| at 5.25 V (V) | at most 10.5 | extracted | 6.94 | 7.47 | 6.86 | 7.83 |
| dead time after trim (ns) | 1.0 to 4.0 | extracted | 2.46 to 2.65 | 1.94 to 2.84 | 2.26 to 3.11 | 2.25 to 2.59 |
| delay, fast range (ns) | at most 15 | extracted | 6.11 | 6.40 | 7.48 | 5.26 |
| rail at 90% after enable (us) | at most 10 | extracted | 4.32 | 4.33 | 4.35 | 3.31 |
| spread of the settled rail after enable (mV), own row | at most 60 | extracted | 12.5 | 39.0 | 42.4 | 56.3 |
| **highest rail after enable (V), own row** | at most 4.4 | extracted | **4.411** | 4.252 | 4.192 | **4.480** |
| rises of OK with the rail below 3.5 V, own row | 0 | extracted | 0 | 0 | 0 | 0 |
| both devices of a segment on at enable (ns) | 0 | extracted | 0 | 0 | 0 | 0 |
| switch node follows after a slow ramp (us) | at most 20 | extracted | 6.26 | 7.26 | 7.26 | 5.51 |
| phase margin, bandgap and IBIAS loops (deg) | at least 45 | schematic | 59.8 | 56.2 | 60.1 | 54.3 |
| high-side on-resistance (ohm), stretch | at most 4 at ss_hot | extracted | | | 2.00 | |
| rail droop over one high-side phase (V), own row | at most 0.08 | extracted | 0.059 | 0.048 | 0.048 | 0.070 |
| rail of the efficiency run, fast range (V), own rows | 4.0 to 4.4 | extracted | 4.20 to 4.33 | 4.22 to 4.28 | 4.08 to 4.19 | 4.25 to 4.34 |

The reference holds over mismatch, and with it the lockout and the start at 4.5 V. The bandgap's mirrors are stacks of four 16 by 2 um devices on a gate node of their own, its error amplifier has a 40 by 20 um pair, and Q1 runs at four times the branch current, so VREF's standard deviation is 10.6 mV (uvlo alone at tt and 5 V over 24 seeds; 76 mV before the mend). Over eight mismatch samples at each of ss_cold and ss_hot BGOOD rises at 3.86 to 4.34 V of VDDH (lockout_mismatch), and at 4.5 V and tt none of four samples started from an empty CBOOT misses a period (startup_missed_mismatch). The rail over mismatch still misses: the rail bench (fast range at 25% and 95%, low range at 95%, read over the last four periods of runs of 2 us and 6 us from the steady-state preset) spans 4.101 to 4.401 V over ten samples at tt (rail_max_mismatch), and three of those runs, all in the low range or the fast range at 95%, end with the rail still moving, their period means spread by 70.4 to 74.0 mV (rail_settled_mismatch), so 4.101 to 4.401 V is not the settled range; the low-range rail reaches 4.41 V at tt without mismatch as well (startup and dutystep benches). The mend moved the start-up from an empty CBOOT at ff_cold: the rail peaks at 4.396 V in the fast range and 4.480 V in the low range there (4.339 and 4.397 V before), and the fast range at ff, 85 C, 5.25 V ends its run with its period means spread by 73.6 mV (65.0 mV before), so startup_peak and startup_settled_ff_hot_high miss by more than before (design notes, reference and lockout over mismatch). Before trim, at code 4, the dead time over twenty mismatch samples at tt is 2.37 to 2.94 ns, and the stretch row reads 2.25 ns at three sigma below its mean. The production trim absorbs that spread because it measures each part: it sweeps the eight codes at 27 C and keeps the code whose mean dead time is nearest 2.5 ns, and with steps of at most 0.34 ns a part anywhere in that spread ends within half a step of 2.5 ns at 27 C (from the step size, not a run); the four corners then give 1.92 to 3.14 ns after trim. The loop bench at tt keeps the rail within 4.149 to 4.330 V in the fast range and 4.131 to 4.388 V in the low range through the duty step, the RANGE change, EN off and on, and the 100 kHz tone, so both loop rows are met. In the dutystep bench (a start from an empty CBOOT, a settled phase at 50% duty, then 5%, 95% and 50% duty for eight periods each, at the four corners in both ranges) the rail from the first duty step on stays within 4.017 to 4.388 V except in the low range at tt (4.412 V) and ff_cold (4.450 V), so dutystep_rail_min is met and **dutystep_rail_max** is not (signoff/pending); the lowest, 4.017 V at ss_hot in the fast range, was 3.959 V before the mend of the reference, which raised VREF at ss_hot by 7 mV, and the loop there still steps its hold down through the 95% phase (design notes, rail after duty steps at ss_hot). In the loop bench the limit cycle over the last six periods is 4.0 to 28.2 mV in the fast range; in the low range it is 6.1 mV after the duty step and 13.9 mV after the RANGE change, while the EN case (161.7 mV) and the tone (135.1 mV) end before the rail has settled. The startup runs start from an empty CBOOT with the hold, the rail samples and the OK latch where EN low leaves them; their rail figures are the worst over both ranges. At ff and 85 C (fast transistors, passives low, rows of the project's own) the rail reaches 90% in 1.97 to 3.33 us at 4.5 V and 1.69 to 3.32 us at 5.25 V and OK never rises below 3.5 V, but at 5.25 V the rail peaks at 4.440 V in the fast range and 4.542 V in the low range (4.235 and 4.304 V at 4.5 V; 4.09 to 4.38 V before the mend of the reference), a case that no row judges, and the fast range ends its 6 us run with its period means spread by 73.6 mV, so **startup_settled_ff_hot_high** is not met (signoff/pending); the other three runs spread by 21.9 to 59.4 mV. The highest rail after enable misses at tt (4.411 V) and at ff_cold (4.480 V) in the low range, where the rail keeps rising for three to four periods after the hold stops (design notes, start-up from the state that EN low leaves).

|Vgs| is the one locked row that the extracted circuit misses at every corner: the fast edges of small logic gates overshoot both rails through the next stage's gate-drain capacitance (design notes, logic overshoot against the gate limit). The power_stage configuration passes on its own: zero DRC errors in KLayout's and Magic's decks, an LVS match, area 34,170 um² (346 by 99 um) and a high-side on-resistance of 1.14 to 1.77 ohm over tt, ss_hot and ff_cold, in the run of signoff/power_stage.toml inside the same `.ci/run`. The timing model is not built, so its two rows have no value.

## Verification

The sign-off runs every bench at the four corners of the locked limits (tt at 5.0 V and 27 C; ss_cold and ss_hot at 4.5 V, -40 and 85 C with high resistance and capacitance; ff_cold at 5.25 V and -40 C with low resistance and capacitance), the soa bench at 5.25 V, the rail and spread benches over fixed-seed mismatch samples at tt, the startup bench over four mismatch samples at tt with 4.5 V, and the lockout bench over eight mismatch samples at each of ss_cold and ss_hot. The function and soa decks take range_fast and duty as parameters and run one transient each, so signoff runs the cases side by side. Every deck runs ngspice on one thread with `klu reltol=2e-3 abstol=1e-10 vntol=5e-6`. The steady-state decks preset at t = 0, from an estimate of their settled values: SW at 0 V with CBOOT at 4.2 V across the plates and both high-side latches reset, the tank current and capacitor voltage for their duty and range, the hold capacitor of the rail loop at 1.65 V, the rail samples near their taps and the OK latch set. The whole-circuit decks also preset the series node of the sample-window gate, which floats in the operating point, and, with the supplies up and EN high, the bandgap's nodes at their running values, because the bandgap has a second, zero-current operating point. They settle for a few carrier periods and measure whole periods after that. The startup and poweron decks start with the OK latch clear and the load at rest.

| Figure | Definition used by the post scripts |
|---|---|
| efficiency | mean of v(SW) i(SW) over whole carrier periods, over the mean power from PVDD, VDDH and VDDL |
| bad cycles | periods from one PWM rise to the next without exactly one SW pulse above 90% of VDDH, back below 10%, with its width at VDDH/2 within 10 ns of the input's |
| dead time | from the last off-going gate-source voltage of the active segments falling through 0.5 V to the first on-going one rising through it, so segments 1 to 3 count in the fast range |
| rail droop | highest rail in the low phase less the rail at the end of the next high phase |
| stress | largest \|Vgs\|, \|Vgd\| and \|Vds\| of every MOSFET of the flattened netlist in each soa run, with the source taken at each time point as the lower diffusion of an nfet and the higher of a pfet, since the extraction names the diffusions of the symmetric devices in either order (both ranges at 25% and 75% duty, EN falling mid-cycle in the 75% runs), code 0 |
| rail at 90% | from the rise of EN until the rail last crosses 90% of its settled value, from an empty CBOOT with the hold, the rail samples and the OK latch where EN low leaves them; the settled value is the mean rail over the last four periods of a run of 6 us (fast range) or 16 us (low range) |
| rail settle | spread of those four period means; a start that has not settled by the end of its run fails startup_settled |
| rail peak after enable | highest rail from the rise of EN to the end of the same run |
| early OK | rises of OK through VDDH/2 while the rail is below 3.5 V, in the same run |
| missed after start | carrier periods that the switch node misses (as for bad cycles) from the first input period after its first rise to the end of an enable run from an empty CBOOT; a switch node that never rises after enable misses every period after it |
| lockout | VDDH at which BGOOD rises through VDDH/2 while VDDH ramps from 3.8 to 5.3 V at 15 mV/us, EN rising at 1 us, uvlo with nonoverlap as its IBIAS load (bench/lockout.sp) |
| rail over mismatch | lowest and highest rail over the last four periods of each rail bench run (fast range at 25% and 95%, low range at 95%, 2 us and 6 us from the steady-state preset), and the spread of those four period means, which shows whether the loop has settled |
| rail after duty steps | lowest and highest rail from the first PWM pulse shorter than a quarter period to the end of a dutystep run (bench/dutystep.sp): EN rises at 100 ns with CBOOT empty and the hold, the rail samples and the OK latch where EN low leaves them, PWM runs at 50% from 200 ns for 19 periods (fast range) or 14 (low range), then at 5%, 95% and 50% for eight periods each; the run also prints the spread of the rail's means over the four periods before that step |

The trim bench is a command (`python3 -m ostler.trim signoff`): it sweeps the eight codes at 27 C in each range, picks the code whose mean dead time is nearest 2.5 ns, and reruns that code and codes 0 and 7 at the corner's temperature. The chosen codes are 3 (fast) and 1 (low) at the slow corners, 3 and 1 at tt, and 6 and 4 at ff_cold. `make trim RANGE=fast` runs the same sweep at tt and writes build/trim/fast.code.

The rail loop is a sampled bang-bang loop, so it has no phase margin to show. After enable it starts from the preset of the hold, a little below the hold it settles at, with SETPOINT lifted so that the follower settles it from above when BGOOD rises; until the first sample above 4.20 V it takes only the small up packets, so it does not wind up while an empty CBOOT charges, and the startup bench judges that start (rail at 90%, its settling, its highest value and early rises of OK). In steady state its proof is the loop bench (bench/loop.sp), which runs a duty step from 5% to 95% and back, a RANGE change at 95% duty, EN falling and rising at 95% duty and a 100 kHz tone of 50 +- 45% duty, in both ranges, and prints the rail's extremes through each and the limit cycle (peak-to-peak of the rail's peaks over the last six periods). Its two rows run at tt, within the CPU budget, while rail_min and rail_max judge the steady rail at every corner. The SETPOINT driver is a pfet source follower with no feedback loop, so the stability bench covers the bandgap and IBIAS loops. Block testbenches remain for level_shifter and nonoverlap (`make block BENCH=level_shifter`) and for power_stage, whose high-side on-resistance is a row of signoff/power_stage.toml.

### CPU per bench

Measured in the sign-off run of commit 0c1c936, with eight runs in parallel on eight cores, so each figure is the wall time of single-threaded runs under full load, taken from the times of the files in each run folder.

| Bench | Runs, four corners | Simulated per run | Median per run | All runs |
|---|---|---|---|---|
| fast | 4 | 3 us | 2.4 min | 10 min |
| low | 4 | 6 us | 2.5 min | 10 min |
| function | 40 | 2 to 3.2 us | 1.3 min | 53 min |
| rail | 10 samples at tt | 6 us | 2.7 min | 27 min |
| soa | 16 | 1.25 to 5 us | 1.7 min | 28 min |
| trim | 4 commands | 16.5 us at tt | 10.6 min | 42 min |
| startup | 20, four of them at ff and 85 C | 3 to 16 us | 3.6 min | 60 min |
| poweron | 4 | 11 us | 6.1 min | 24 min |
| loop | 8 at tt | 4 to 16 us | 3.4 min | 28 min |
| stability | 4 | .ac | under 0.1 min | 0.1 min |
| ron | 1 | 1 us | 0.3 min | 0.3 min |
| spread | 20 samples at tt | 0.75 us | 0.7 min | 13 min |

The runs add up to about 295 CPU-minutes against the 240 of the budget. The spec check of signoff/ostler_gate.toml took 41 minutes on eight cores, its fault 2.4 minutes, signoff/power_stage.toml under 1 minute, and the whole `.ci/run` 43.5 minutes (305 CPU-minutes, user and system time), against the 30 minutes aimed at, so ci_time stays in signoff/pending. The benches that this commit leaves unchanged ran in about half the time per run of the sign-off of commit b4773e0 (function 1.3 against 3.1 minutes), so part of the drop comes from the machine or its load, not from the project. Two levers are kept: the poweron bench takes steps of up to 2 ns between edges, which left its settle time unchanged, and the empty-rail runs of the startup bench take steps of up to 1 ns, which moved the rail's peak by 1 mV (design notes); the forced-set startup runs keep 0.5 ns. Steps of 2 ns in the function and loop benches moved the rail by 2 and 13 mV, more than the margins of rail_max and loop_rail_max at the time, and were not applied (design notes).

On commit 8cbf344, which adds the longer rail runs (2 and 6 us), the lockout bench (sixteen runs) and the startup bench over four samples at 4.5 V, the spec check of signoff/ostler_gate.toml took 45 minutes and `.ci/run` 47.5 minutes (343 CPU-minutes); that run ended with an error of the startup post script on the forced-set runs, mended in the commit after it, so it did not reach signoff/power_stage.toml. On commit dc10e34 the whole `.ci/run` took 42.9 minutes (303 CPU-minutes, user and system time from `time`), the spec check 39.7 minutes, and it ended with SIGNOFF OPEN for ostler_gate and SIGNOFF PASS for power_stage.

The dutystep bench, added after that run, simulates 10.95 us (fast range) and 38.2 us (low range) a run; its eight runs took 10.6 minutes on eight cores in a design run, 68 CPU-minutes in all (user time from `time`), which the sign-off adds to the figures above.
On commit ee83b6d, which adds it, the whole `.ci/run` took 51.5 minutes (362 CPU-minutes, user and system time from `time`) and the spec check 48.9 minutes. On commit 2e95cd9, which mends the reference over mismatch, the whole `.ci/run` took 57.0 minutes (398 CPU-minutes) and the spec check 53.4 minutes; it ended with SIGNOFF OPEN for ostler_gate (33 of 40 items met, every failed row on the pending list, with the figures of the design run in the Results above) and SIGNOFF PASS for power_stage.

### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project before it reruns one check. tests/faults/clamp_to_vddh.patch returns the replica clamp of the PG pump to VDDH instead of SETPOINT, so PG is clamped near VDDH and the rail of the efficiency run must leave its window (fast_rail_max; 4.99 V at tt in a design run on the extracted core, commit b4773e0 with the patch). tests/faults/segments_strapped.patch straps segments 1 to 3 of the drawn power_stage to the gate tracks of segment 0, which LVS must refuse (signoff/power_stage.toml).

### Unit tests

`python3 -m pytest tests` runs the tests of the raw-file reader, the measurements (known pulse trains for bad cycles, delay and dead time with the worst segment in either order, efficiency of known powers, rail extremes and droop), the stress script (a known maximum, overstress of either sign, drain and source told apart, the source taken from the bias with the diffusions named in either order, a bare M element refused, the worst run in either order, the choice of raw files, a missing node, a missing or garbled raw file), the post scripts (known waveforms for the fast, function, startup and dutystep benches, the duty step found as the first short PWM pulse after long ones, a missing or garbled range, a missing supply or raw file) and the trim choice (unequal codes in both orders, an unknown range that writes nothing).
