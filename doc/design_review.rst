Design review
=============

The plan was reviewed twice before and during the first cut, by reading the specification and the plan and working concrete cases through them. The first review found the nine faults DR-1 to DR-9, which were fixed in the plan before any circuit was drawn. The second review found the five cases SR-1 to SR-5, which were checked against the first-cut circuits. The review of the first cut found FC-1 to FC-7, and the revised plan for the rail loop was reviewed once more (RV-1 to RV-5). The loop as built was then given, with the specification and the plan only, to one more reviewer, who worked cases through it with small simulations of the recharge path (RL-1 to RL-3). Each finding is listed with its failing case, its severity, the fix (or the reason there is none yet) and the run that covers it. Results are figures at the tt corner from the runs named in the last column, schematic unless they say extracted; rows that are not met yet stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result at tt
   * - DR-1
     - Fast range, 25% duty: the tank pulls SW to -Vf at the low-side turn-off, and a follower with a fixed gate kept charging CBOOT, so the rail climbed to 4.6 to 4.9 V and BST later passed 10.5 V.
     - serious
     - The bootstrap switch conducts only while LON is high. Outside LON its gate PG is held at the lower of VDDH and BST.
     - function bench, both ranges at 5% to 95% duty (rail_max); soa bench with EN falling mid-cycle. At tt no bad cycle in the ten runs, but the rail reaches about 4.98 V (see SR-3). The soa bench with EN falling gives 7.5 V for both Vgd and Vds at tt and 5.25 V, within 10.5 V.
   * - DR-2
     - Fast range, 95% duty, ss_hot: a source follower could not return 20 pC in 6 ns, and its end point moved with duty.
     - serious
     - A switch whose gate is pumped above BST, ended by a rail comparator at the CBOOT plates at 4.22 V, with CBOOT of 225 pF.
     - function bench at every corner (rail_min, rail_max) and rail bench over 10 mismatch samples at tt (rail_min_mismatch, rail_max_mismatch). Over 10 mismatch samples at tt the rail spans 4.77 to 5.00 V: the lowest value meets 4.0 V, the highest misses 4.4 V (see SR-3).
   * - DR-3
     - EN rising at ff_cold: the pump ran before the bias was valid and the rail reached 6 V.
     - serious
     - BGOOD from uvlo holds both gates low and the pump off until the bandgap and IBIAS have settled.
     - startup bench (rail_t90) and poweron bench (settle_us). The stress over the first 10 us is not yet judged by the soa script. Not measured yet: the enable transient stops at 50 ns in ngspice (timestep too small on EN_H), so both benches are listed as unable to run.
   * - DR-4
     - EN rising with CBOOT empty: a floating latch that comes up set drives the high side against the low side.
     - serious
     - Reset-preferring latches, pull-downs from each high-side gate to SW, a floating supply detector that keeps the pre-drivers from pulling up below about 2.1 V of rail.
     - startup bench with both latches forced set by .ic (startup_overlap). The startup bench does not run yet (see DR-3). The hs_driver block bench at tt, with both latches forced set and OK low for the first microsecond, gives 0 ns with both segment-0 gates on.
   * - DR-5
     - 50% duty: a reference current mirrored into the floating domain met the displacement current of the SW edges, and OK fell after every set pulse.
     - moderate
     - The rail is sensed in the ground domain while LON is high, and OK gates the set pulses before they leave the ground domain.
     - function bench, falls of OK counted (ok_falls). OK never fell in the ten runs at any of the four corners.
   * - DR-6
     - ff_cold: the short-end code gave negative dead time and shoot-through.
     - serious
     - A fixed minimum non-overlap, so every code is safe. Fast, low, function and rail run at code 4, soa at code 0.
     - trim bench prints the dead time at codes 0 and 7 at every corner. Code 0 gives 1.88 ns at tt and 1.60 ns at ff_cold; code 7 gives 3.34 ns and 2.82 ns.
   * - DR-7
     - 90% duty, 5.25 V, -40 C: SW rises to PVDD + Vf in the dead time, so BST reaches 10.3 to 10.5 V.
     - moderate
     - Every ground-referenced device that reaches BST is cascoded with its gate at VDDH, and the power stage carries PVDD decoupling.
     - soa bench (bst_max_v beside the three stress figures). BST reaches 11.08 V at tt and 5.25 V, because the rail is not held at 4.22 V (see SR-3). Vgd and Vds stay at 7.5 V.
   * - DR-8
     - Trim bits at VDDL levels entered VDDH gates and left crowbar current.
     - moderate
     - TRIM0 to TRIM2 pass through level_shifter instances.
     - trim bench at ss_cold and ff_cold, dead time against code. The 27 C sweep is monotonic at ss_cold (1.73 to 2.99 ns at PWM rising, 2.64 to 3.95 ns at PWM falling, fast range) and at ff_cold (1.69 to 2.91 ns).
   * - DR-9
     - The CI budget was about 1.7 times too small.
     - moderate
     - Short preset runs per duty and range, and a measured CPU table.
     - the per-bench times of the first full sign-off run, in the README. The first whole sign-off took 43 minutes on eight cores; the measured times per bench are in the README's verification section.
   * - SR-1
     - PVDD = VDDH = 5 V, rail 4.2 V: with PG tied to BST, SW high makes VDDH the switch's source, Vgs reaches 4.2 V, and CBOOT drains into VDDH in nanoseconds.
     - serious
     - PG is held at the lower of VDDH and BST by a cross-coupled pair (one device to BST with its gate at VDDH, one to VDDH with its gate at BST), so the switch stays off with SW low, at -Vf or above PVDD. Nothing pulls PG toward VSS.
     - fast bench (rail_droop, the fall of the rail over one high-side phase). With the high side held on for 1 us the hs_driver block bench loses 17 mV of rail, so nothing drains CBOOT into VDDH. The fast bench gives a droop of 0.121 V over one high-side phase at tt, above the 0.08 V budget, mostly gate charge.
   * - SR-2
     - EN rising with CBOOT empty and PWM low: a latch that powers up set turns the high side on once the rail is valid, against the low side.
     - serious
     - The reset channel is held on while OK is low, so both latches are cleared as the rail rises.
     - startup bench with both latches forced set by .ic (startup_overlap). As DR-4: 0 ns of overlap in the hs_driver block bench; the whole-circuit startup bench does not run yet.
   * - SR-3
     - VDDH = 5.25 V: the switch charges CBOOT at about 0.4 V/ns, so a comparator and STOP logic slower than about 0.12 ns cannot end a recharge within 0.05 V of 4.22 V.
     - serious
     - Not fixed. STOP now starts low at every LON and ends a long recharge, but its delay of 7 to 25 ns leaves the rail near VDDH. Regulation across cycles, with a slow loop setting the height of PG so that the switch current tapers near 4.22 V, is the intended fix.
     - function and rail benches (rail_max), soa bench. Not met: the rail reaches 4.98 V at tt and 5.24 V at ff_cold in the fast bench.
   * - SR-4
     - 75% duty, 5.25 V: the freewheeling current into SW forward-biases the p-well of the high side against its n+ drain, and the deep n-well at BST collects it as a vertical NPN, taking up to 67 pC from CBOOT per edge.
     - serious
     - Not built. The rule for the drawn core: the high-side power devices get a deep n-well of their own, tied to PVDD and guard-ringed, apart from the last stages' well at BST. The rail and efficiency benches must then include the parasitic bipolars.
     - none yet (npn_parasitic in signoff/pending).
   * - SR-5
     - Fast range: dead time probed on segment 0 only would miss overlap in segments 1 to 3, and the trim would choose from the wrong gates.
     - moderate
     - Dead time runs from the last turn-off among the active segments on one side to the first turn-on on the other, for the trim too.
     - trim and spread benches use every active segment's gates; the unit tests of the dead-time measurement check the worst segment in both orders. After trim at tt the dead time over every active segment is 2.32 to 2.79 ns.
   * - FC-1
     - Fast bench at tt, 50% duty: PG rose to 8.6 V, the switch charged CBOOT toward VDDH and the rail reached 4.98 V (5.24 V at ff_cold).
     - serious
     - The clamped pump and the sampled set-point loop: PG is clamped at two replica thresholds above SETPOINT, the rail is sampled across the CBOOT plates in a window after each recharge, and SETPOINT moves by one packet a period. VREF reaches its sample switch through 3.7 kohm, so that its hold takes the same switch charge as the taps' (design notes, rail held high by the switch charge of the samples).
     - function bench at the four corners (rail_min, rail_max) and rail bench over mismatch, in the sign-off run of the README (commit b4773e0, extracted power stage): 4.159 to 4.328 V at tt and 4.036 to 4.374 V over every corner, duty and range (both rows met); 4.129 to 4.354 V over ten mismatch samples at tt (met).
   * - FC-2
     - Startup bench at tt: the operating point left SW at 0.245 V with BST held at 0 V, and the run collapsed at 47 ns.
     - serious
     - Every whole-circuit bench presets SW with BST across the plates and both high-side latches reset; the enable runs with forced-set latches preset SW at PVDD. The device that holds PG at BST outside LON takes PDB as its gate, so the pump can lift PG from an empty rail.
     - startup and poweron benches at every corner, in the same run: the rail reaches 90% in 2.69 to 7.32 us after enable (rail_startup met), the forced-set enable runs show no overlap (startup_overlap met), and after the slow ramp the switch node follows within 6.76 to 8.26 us (startup met). The startup runs print |Vgs| up to 6.27 V, |Vgd| up to 7.80 V and |Vds| up to 7.61 V, all at ff_cold.
   * - FC-3
     - The soa bench ran at 10% and 90% duty, away from the largest freewheeling current.
     - moderate
     - The soa deck runs one case a run at 25% and 75% duty in both ranges at 5.25 V, with EN falling mid-cycle above 50%. The diode stack from PG to BST is removed, the packet logic has its static inputs next to VDDH, the level-shift nodes are clamped to BST, and the gates that met SW below ground take VCAS or LON (design notes, stress at the freewheeling peak).
     - soa bench at every corner, in the same run: |Vgd| 6.18 to 8.09 V and |Vds| 6.46 to 7.84 V (both met); |Vgs| 5.91 to 6.11 V from logic overshoot (soa_vgs open, design notes).
   * - FC-4
     - make typ ran the ten function cases one after another and stopped with make's error when a row missed.
     - moderate
     - The function and soa decks take range_fast and duty as parameters, one transient each, so signoff runs the cases in parallel. make typ reports the missed rows and fails only when a run could not simulate.
     - make typ at tt on eight cores, commit b4773e0 with the extracted core: 6 minutes, every row met (rows missed at tt: none).
   * - FC-5
     - The schematics were written by a script and had no wires.
     - moderate
     - The scripts are removed. All five cells are drawn by hand with wires; netgen matched the three unchanged cells to their earlier netlists and the changed ones to the netlists they were drawn from.
     - netgen on each drawn cell against its reference netlist (match).
   * - FC-6
     - Low range: the kit's pw2dn model appeared to drive 1.6 mA into SW.
     - moderate
     - Cause found: the combined library divides its tiny series resistance by the area, and the terminal current is quantised in steps of 3.906 mA (design notes, rail loop and p-well sections). The junctions of the new well arrangement are to use the kit's parameters with rs = 900.
     - a testbench of the diode alone. The deep n-well at BST is in the benches as the kit's ps2dn diode (572 um², from the drawn well) and a 0.049 pF capacitor for the p-well junction that the extraction does not already hold; the p-well junctions at PVDD and their vertical PNP are not (npn_parasitic in signoff/pending).
   * - FC-7
     - The first sign-off took 330 CPU-minutes.
     - moderate
     - Parallel runs, and the levers of the CPU budget measured one by one: steps of up to 2 ns between edges in the startup and poweron benches moved no figure of poweron and was kept there; in the startup bench it moved the printed stress by 12 V through a step artefact and was dropped (design notes); the same lever in the function and loop benches moved the rail by 2 and 13 mV, more than the margins of rail_max and loop_rail_max at the time, and was not applied.
     - the sign-off run in the README: the whole .ci/run took 79 minutes on eight cores (554 CPU-minutes), the runs of the spec check about 540 CPU-minutes against a budget of 240. Open (ci_time).
   * - RV-1
     - A duty step moved the follower's end point faster than 15 mV steps follow.
     - serious
     - An 800 um switch, and the clamp enabled ahead of the pump edge, so the end point follows SETPOINT and not the duty.
     - block testbench of the pump, clamp and switch at the four corners: the end point differs by at most 10 mV between 5% and 95% duty. The loop bench (duty step, RANGE change, EN off and on, the tone, both ranges) runs in the sign-off at tt.
   * - RV-2
     - ss, 85 C, 4.5 V: SETPOINT would have to exceed VDDH.
     - serious
     - Two replica thresholds sit above SETPOINT, so SETPOINT is about 2.6 to 2.75 V for a 4.3 V rail at every corner, about 1.8 V below VDDH at 4.5 V.
     - the same block testbench.
   * - RV-3
     - The droop was 0.12 V at tt against a budget of 0.08 V.
     - moderate
     - The droop is almost all the step at the rise of SW (gate charge of the segments) and the rail divider's sense window; CBOOT is 160 cap_mim_m3_1 cells with 80 cap_mim_m3_2 cells stacked over them (435 pF), and the BST deep n-well holds only the last stages (design notes, charge taken from CBOOT).
     - fast bench (rail_droop) on the extracted core, in the sign-off run of the README (commit b4773e0, extracted power stage): 0.060 V at tt, 0.048 V at both slow corners and 0.071 V at ff_cold (met).
   * - RV-4
     - The loop wound up while VDDH rose.
     - moderate
     - BGOOD also waits for a VDDH lockout (4.3 V rising, 4.1 V falling), and the hold capacitor is preset while BGOOD is low.
     - poweron bench.
   * - RV-5
     - A 3 us settle measured the loop during its walk.
     - moderate
     - The steady-state benches preset the hold capacitor, the rail samples and the OK latch from an estimate of their settled values.
     - function and rail benches.
   * - RL-1
     - The held taps ride on SW, so I*Ron of the low side at the sample would move the rail by about 3.5 times its value.
     - serious
     - Already in the circuit as built: SW is sampled in the same window, level shifted like VSS, and each comparator's second input pair subtracts it. The description given to the reviewer left this out.
     - function bench at 25% and 75% duty, where the load current at the sample is largest: in the sign-off run of the README (commit b4773e0, extracted power stage) the rail spans 4.159 to 4.325 V at tt over both ranges at those two duties. The SW sample had to be level shifted first (design notes, switch node sample below VSS).
   * - RL-2
     - The clamp did not bound PG's peak, so at tt and ff the rail ended above 4.3 V at any SETPOINT.
     - serious
     - The clamp switch is turned on by PE ahead of PD, the PD pull-up is 10 um and the replicas 80 um (design notes, clamp overrun).
     - block testbench: at SETPOINT 1.5 V the rail ends at 3.2 V at tt and at ff_cold, and the end point follows SETPOINT at a slope of about 0.9.
   * - RL-3
     - The preset from one nfet threshold put the first recharge after EN at 4.5 to 4.66 V at tt and ff.
     - serious
     - The preset is two stacked nfet thresholds, so it tracks the replicas, and it applies only while the held rail is below 3.5 V, so a rail that stays charged through EN low keeps its set point.
     - startup bench and the EN bench at 95% duty (not built yet).
   * - RL-4
     - Enable from EN low's state: at ff, 85 C, no preset and OK set unsampled; elsewhere the rail overshoots 4.4 V.
     - serious
     - PTAT preset, cleared holds, lifted SETPOINT, latched large packets (design notes).
     - startup bench; startup_peak pending (4.48 V with the mended reference).
   * - RL-5
     - Mismatch moved VREF by up to 13%; the lockout rose at 3.8 to 4.9 V.
     - serious
     - Stacked mirrors on their own gate, larger pair, empty stacks and a tail floor at enable; 10.6 mV (design notes).
     - lockout 3.86 to 4.34 V; rail_max_mismatch 4.401 V pending.
   * - RL-6
     - At ss_hot a 5% to 95% duty step after a settled start took the rail to 3.96 V.
     - moderate
     - Sampling not mended; 4.017 V with the mended reference (design notes, rail after duty steps at ss_hot).
     - dutystep bench; dutystep_rail_min met.
