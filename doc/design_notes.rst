Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix now in the design. Unless an entry names another run, its figures are schematic figures at tt from the block testbench of its cell in bench/block; whole-circuit figures come from the benches in bench/ at tt.

level_shifter and nonoverlap
----------------------------

Bench supply ringing
   The 1 nH supply leads with no capacitance at the supply node stopped the first block benches with "timestep too small" at the first edge. The block benches now give each supply 20 pF of decoupling behind 1 ohm.

Shorted inverters
   Two inverters of the non-overlap generator shared an internal node name, which drew about 500 uA and held LIN0 low while the high side was on. Every internal node now has its own name, and the netlist is checked for nets with a single connection.

Charge sharing in the delay cell
   With the enable switch below the current mirror, the mirror's drain node dumped its charge into the ramp, so the delay ignored the starving current and the trim had no effect. The switch now sits above the legs, between VDDH and the mirror sources.

Compressed trim steps
   The legs' gate capacitance kicked the mirror gate, and the series switches cut the legs' gate drive, so the code steps shrank. A 10/4 um pfet bypass from IBIAS to VDDH holds the mirror gate, the supply switch is 16 um wide, and the leg switches moved to the drain side.

Code-dependent ramp load
   With source-side leg switches, an off leg's floating source charged from the ramp and added capacitance that grew with the code, so code 7 was about twice as slow as intended. Drain-side switches removed it.

Uneven steps
   Dead time goes as the inverse of the starving current, so a small always-on leg made the top steps 0.5 to 0.8 ns. An always-on leg of eight units (10 uA each, plus 4, 2 and 1 trim units and one fast-range unit) keeps the largest step at 0.34 ns at tt.

Retuned low-side delay
   The low-side delay of the non-overlap generator was first matched to a 3 ns floating path, but the floating path of hs_driver takes 1.3 ns rising and 1.5 ns falling. The two transitions then differed by 1.0 ns (2.12 and 3.13 ns at code 4). The two delay capacitors CD1 and CD2 went from 5.5 to 4.8 um square, which gives 2.46 and 2.83 ns (spread bench at tt, before the trim).

hs_driver and power_stage
-------------------------

PG clamp draining CBOOT
   The first clamp from PG to BST used diode-connected pfets with their wells at their own sources. Their drain junctions conducted whenever BST rose above PG with SW high, which took about 19 pC from CBOOT every period. The clamp is now a stack of diode-connected nfets with their bodies at VSS.

Crowbar current in the supply detector
   The first floating supply detector, a diode-connected pfet against a weak pull-down, left its output near mid-rail, and the inverter reading it drew 55 uA from CBOOT. A mirror-based current comparator with a full-swing output replaced it and draws about 1.3 uA.

Supply detector valid too early
   A detector with positive feedback came up valid at about 1.2 V of rail, because its feedback pull-down starts off at power-up. It was dropped in favour of the current comparator.

PG too far above BST
   With a 7 pF pump capacitor (a lift of 0.94 VDDH), PG reached 5.5 V above BST, because PG starts each LON at VDDH after a high phase rather than at BST. The capacitor was cut to 2 pF (0.75 VDDH), and the bootstrap switch widened from 300 to 400 um to keep it under 10 ohm.

Long devices without a model
   nfet_g5v0d10v5 and pfet_g5v0d10v5 with L above 20 um fail with "could not find a valid modelname". Long devices are drawn as series stacks of L = 20 um.

Gate edges too fast
   Last stages with pfets twice the width of the nfets gave 0.4 ns gate edges, about 6 V/ns on SW and ringing. Equal widths give 0.8 to 0.9 ns.

uvlo
----

Bandgap stuck at the top
   A pmos-input amplifier could not drive the pmos mirror gates near VDDH - 1.3 V. An nmos second stage into a diode-connected pmos master now sets the mirror, so the amplifier output sits near 1 V.

Current with EN low
   The enable pull-up on the mirror gates back-drove the amplifier's input pair and drew 127 uA with EN low. EN low now grounds the second-stage gate. A second path of 236 uA ran through a comparator input pair because its outputs were pulled high with EN low; both comparator stages are now pulled low instead.

Comparator outputs at half swing
   The first comparators' outputs only reached the tail node, about 2.5 V, and left the next inverter half on at about 150 uA each. An nmos common-source second stage with a pmos current load gives a full swing.

Start-up dither
   Pulling the mirror gates down let the bandgap start and collapse repeatedly for 3 us while the compensation node lagged. Start-up current is now injected into the second-stage gate.

STOP tripped low
   Speed-up capacitors across a 500 kohm divider, with the floating taps coupled to the SW edges, left a 0.1 V tap error that decayed over about 130 ns, and STOP tripped at 3.80 V. The capacitors were removed and the divider is 100 kohm.

Crowbar current on slow edges
   The timer and comparator-output inverters drew about 200 uA on slow edges. They use long channels now.

STOP high at the start of every LON
   The divider carries no current while LON is low, so the STOP tap rose toward BST and the comparator started every LON from "above". STOP stayed high for the first 14 ns, so at 95% duty the pump never ran. The tap clamp is now a cascode with its gate at VDDH followed by a switch on LON, and the comparator input is held at VSS while LON is low, so every recharge starts from "below".

Slow STOP
   Starting from a true "below", the comparator's input pairs sit in moderate inversion and deliver about 1 uA near the threshold, so STOP takes 7 ns at 0.2 V/ns and 25 ns at 0.17 V above the threshold. Narrower inputs and a lighter second stage brought it from 45 ns to 25 ns. A comparator that ends a recharge within 0.05 V is out of reach within the 100 uA budget; regulation across cycles is the intended fix.

Supply current while switching
   The JG gate of the blanking logic drew crowbar current from the slow blanking ramp. Its input devices are now 1 um wide and 4 um long, which cut the VDDH current with LON switching from 145 to 77 uA.

Current from the p-well junction model
   In the low range the high side delivered 1.6 mA more than reached the load, and the efficiency read 76%. The kit's pw2dn diode model, placed from the isolated p-well (SW) to the deep n-well (BST), drove current into SW although its own junction current read picoamperes, so the switch node did not obey Kirchhoff's current law in the operating point. That junction is always reverse biased across CBOOT, so it was kept as its estimated capacitance only. The ps2dn junction from the deep n-well to the substrate stays a diode.

   The cause was found later with the diode alone (p-well at SW, deep n-well at SW + 4.2 V, both swung 0 to 5 V at 1 and 4 MHz). The combined library's card gives ``rs = {900*1e-12}``, and ngspice divides rs by the area (3500), so the series resistance is about 2.6e-13 ohm. At 5 V the two terms of its current are near 2e13 and differ only in steps of 2^-8 A, so the current through the terminals jumps by 3.906 mA while the junction carries picoamperes (-1.95 mA on average at tt). A copy of the card with only rs changed shows it: 9e-10 reproduces the error, 9e-6 makes it 10^4 times smaller, and 900 (the value in the kit's ngspice folder) removes it. The same factor sits on ps2dn and the other well diodes of that file, and ps2dn shows the error as soon as VSS moves. The junctions of the drawn core will therefore use a diode model with the kit's parameters and rs = 900.

Reference and lockout over mismatch
   With the kit's device mismatch on, VREF came out 1.074 to 1.363 V over eight samples, so the VDDH lockout, which compares a divider of VDDH with VREF, let BGOOD rise anywhere from below 3.8 V to 4.87 V, and at VDDH = 4.5 V two of four whole-circuit samples never left it; the rail loop's trip points, also VREF over a divider, move with it. The error amplifier of the bandgap has a 4 by 1 um pfet pair, about 6 mV of threshold mismatch each at the kit's 12 mV um, and its offset reaches VREF multiplied by R2/R1, about 10; by the kit's mismatch coefficients (an estimate, not a run) the 4 by 2 um mirror devices and R1 (0.35 by 17 um) add roughly 20 mV and 5 mV more. Operating points of uvlo alone at tt and 5 V over 24 seeds give a standard deviation of 76 mV. Before the mend the lockout bench (bench/lockout.sp) over eight samples at ss_cold and at ss_hot gave 3.85 to 4.85 V, seven of sixteen above 4.5 V; the rail bench over ten samples at tt gave 4.112 to 4.404 V, with five of its runs ending while the rail still moved (period means spread by up to 78.3 mV); and the startup bench at 4.5 V over four samples missed all 23 periods after enable in two of them (design runs and the sign-off of commit ee83b6d).

   Attempts at a mend, in design runs (uvlo alone, or the named bench with the extracted core); the first five were not kept:

   #. Amplifier pair 40 by 20 um over 6 by 20 um loads, Q1 at four times the branch current (delta VBE = VT ln 32, so the offset reaches VREF times about 6), mirrors 24 by 12 um, still on VPB: the bandgap loop's phase margin fell to -6 degrees at tt, from the 3.4 pF that the mirrors put on VPB.
   #. The same with MPD four branches wide and CC1 2 pF: 67 degrees, a standard deviation of 6.0 mV over 24 seeds, and the lockout over eight samples at ss_cold and ss_hot at 4.18 to 4.32 V; but the short-channel devices that VPB biases then followed a long-channel master and carried 34% more current at tt and 28% more at ff and -40 C, the preset of the hold rose from 1.64 to 1.98 V, and the startup bench at tt in the low range settled at 4.46 V and peaked at 4.49 V. R1 1.41 um wide against R2 0.35 um also made VREF fall 25 mV further below tt at ss and 85 C (uvlo alone), because the width of the poly moves with the transistor corner, and the function bench at ss_hot read 3.999 V in the fast range at 95% duty; with R1 and R2 both 0.69 um wide, which removes that term, it still read 3.982 V at 75% duty, with the larger VPB currents of this attempt.
   #. The long mirrors on a gate node of their own (VPG, with a diode MPGD fed by MNG2, while MNG feeds MPD and VPB as before), the preset source on VPG, a 9 uA amplifier tail and CC1 5.4 pF (a 3 uA tail with 2 to 4 pF let VREF swing between 0.8 and 1.9 V for microseconds after EN): phase margin 65 to 70 degrees, lockout 4.22 to 4.31 V over the sixteen samples, the rail bench over ten samples 4.150 to 4.339 V with its period means within 59 mV, the function bench at ss_hot 4.050 to 4.191 V (3.982 before); but VREF no longer fell at ff and 85 C (1.196 V against 1.155 V in the circuit as committed), which the rail loop's other terms are balanced against, and the startup bench at ff, 85 C, 5.25 V settled at 4.62 V in the low range, with startup peaks of 4.435 V at tt and 4.407 V at ss_hot in the low range.
   #. Each mirror branch as four 16 by 2 um devices in series, the area of one 16 by 8 um device with the short channels of the committed circuit: VREF over the corners within 5 mV of the committed circuit (1.1588 V at ff and 85 C), a standard deviation of 8.6 mV over 24 seeds, phase margin 71 to 73 degrees, and the function bench at ff_cold 4.185 to 4.375 V (4.183 to 4.374 V committed). The startup bench from an empty CBOOT still overshot: 4.503 V at tt and 4.577 V at ff_cold in the low range with the timer as committed, where BGOOD rises 41 mV before VREF has settled from its start-up overshoot, and 4.535 V at tt and 4.490 V at ff_cold (fast range) with the timer capacitor at 1 pF. VPB sits 14 to 16 mV lower than in the committed circuit at tt and at ff, -40 C, because MPD is a diode at a low drain voltage while the old master ran at VDDH less 0.65 V, so the devices that VPB biases carry about 10% more.
   #. Attempt 4 again, with the amplifier pair 40 by 20 um over 6 by 20 um loads, R1 and R2 0.69 um wide (61 and 330 um long), the diode stack four units wide fed by an 8 by 2 um nfet, MNG 1.8 um wide so that VPB sits within 0.2 mV of the committed circuit at tt and 5 V (7 to 12 mV off at ss and ff, -40 and 85 C), a 12 by 2 um tail and CC1 38 by 38 um (about 3 pF). Uvlo alone: VREF within 4 mV of the committed circuit at tt and at ss and ff at -40 and 85 C, a standard deviation of 6.9 mV over 24 seeds at tt and 5 V, and a phase margin of 56.5 to 59.8 degrees over the four corners (stability bench). With the start-up kick as committed (one 1 by 20 um device), the lockout bench over the sixteen samples gave 4.13 to 4.30 V, and the rail bench over the ten samples 4.129 to 4.356 V, with period means spreading by 6.4 to 62.1 mV (one sample above 60 mV). Startup bench: 4.396 V at tt in the low range (4.410 V committed), but at ff_cold the bandgap relaxed for about 5 us, VREF swinging between 0.87 and 1.50 V: the start-up kick drove VGM to 1.5 V before VREF rose, the amplifier then pulled VGM down to 0.6 V, where MNG, and through VPB the amplifier's own tail, almost stop, so VGM recovered at about 0.1 V/us while VREF fell until the start-up circuit fired again. SW started 1.75 us later than in the committed circuit, and the fast range at ff_cold ended its run with its period means spread by 72 mV (3.5 mV committed). With the kick through three 1 by 20 um devices in series the relaxation was gone at all six corners tried (uvlo alone, tt, ss and ff at -40 and 85 C), but BGOOD came 1.0 to 1.5 us later than in the committed circuit, and in the startup bench the fast range at ss_hot ended its 6 us run with the rail at 3.87 V and still rising (a spread of 186 mV against 26.6 mV committed), the post script found fewer than two input periods after the first rise of SW at ss_cold in the fast range, and the low range at ff_cold peaked at 4.417 V (4.397 V committed); at 4.5 V none of the four mismatch samples missed a period. Half the timer capacitor's area gave spreads of 70 and 53 mV at ss_hot and ss_cold in the fast range and a peak of 4.449 V at ff_cold in the low range. A lower preset in the low range (RPRL 30 or 20 um instead of 50 um) took the low-range peaks to 4.319 and 4.310 V at ff_cold and 4.365 and 4.354 V at tt, but with 30 um OK rose once below 3.5 V at ff_cold. With the kick through two such devices in series, a 18 by 2 um tail, the timer capacitor 13 um square and RPRL 40 um, the startup runs at the four corners in both ranges gave peaks of 4.195 to 4.404 V and spreads of 8 to 57 mV, but OK rose once below 3.5 V at ss_cold in the fast range (startup_ok_early), and these runs started from an operating point in which the inner nodes of the stacks, which float while EN is low, sat low: the same circuit netlisted from a drawn schematic, whose operating point left VREF at 0.39 V and the inner nodes high, overshot to 2.1 V at tt in uvlo alone, because the stacks then carry full current as soon as VPG falls. Over 16 seeds (uvlo alone, tt, 5 V) the stacks of four 16 by 2 um devices gave 6.8 mV, four 4 by 2 um devices 7.3 mV, a 20 by 10 um pair 9.2 mV, and single 4 by 2 um mirrors on VPB as committed, with the 40 by 20 um pair, 25.7 mV, though that circuit started cleanly at all six corners. Tried in uvlo alone and not taken further: a 24 or 36 um tail (VREF 7 to 16 mV higher, start-up overshoot, and with 36 um VREF latched at VDDH at 85 C), an nfet diode on VGM during the kick (at 16 and 32 um it held VGM below the level at which VREF ends the kick), a resistor as the tail (overshoot to 1.5 to 2.1 V) and a resistor beside the tail transistor (VREF still dipped to 0.91 V at ff, -40 C, and moved by up to 9 mV).

   #. Kept: attempt 5's bandgap with the set that started best there (two 1 by 20 um kick devices in series, an 18 by 2 um tail, R2 0.69 by 328.2 um, the timer capacitor 13 um square, RPRL 40 um), with the two things its start lacked. Each inner node of the four stacks has a 1 by 0.5 um nfet to VSS that ENB turns on, so every stack leaves EN low empty, whatever the netlist's order and whatever leakage did while EN was low. Two 1 by 20 um pfets in series from VDDH to the amplifier's tail, on while EN is high, give the tail a floor of 6.1 to 7.3 uA (operating points at ss, -40 C, tt and ff, 85 C, with the tail node at 2.8 V) that does not depend on VGM, so the amplifier keeps its tail when VGM, and VPB with it, falls after the kick. Uvlo alone, EN stepped with VDDH up (tt at 5 V; ss at -40 and 85 C at 4.5 V; ff at -40 and 85 C at 5.25 V and at 85 C at 4.5 V): VREF rises once at every corner, to at most 1.248 V (ff, 85 C, 5.25 V; 1.299 V before, at ff, -40 C), does not fall back below 1.0 V once past it, and BGOOD rises 1.46 to 2.52 us after EN (1.29 to 1.92 us before); VREF ends within -2 to +7 mV of the circuit before the mend at the four locked corners and 15 to 17 mV higher at ff and 85 C; its standard deviation over 24 seeds at tt and 5 V is 10.6 mV. Without the tail floor VREF fell back to 0.92 V at ff, -40 C after first passing 1.0 V. The drawn schematic netlists to the same devices as the patched netlist of the design runs and starts the same at all six corners. Spec check of the drawn circuit (design run in a scratch copy, extracted core): lockout_mismatch 3.86 to 4.34 V, startup_missed_mismatch 0 in all four samples, phase margin 54.3 to 60.1 degrees, every locked row met except soa_vgs (6.12 V) as before; rail over mismatch 4.101 to 4.401 V with three of ten runs ending while the rail still moves (70.4 to 74.0 mV), so rail_max_mismatch misses by 1 mV in one sample, in the low range, which reaches 4.41 V at tt without mismatch too. A spec check of the same devices in another netlist order, hence other mismatch samples, gave 4.118 to 4.335 V and 55.5 mV at most.

   What the mend costs: VPB, which biases the comparators, followers and pumps of the rail loop, now comes from MPD at MNG's current rather than from single mirrors inside the loop; with MNG 1.8 um it sits within 2 mV of its former value at tt, 9 mV lower at ff, -40 C and 8 to 11 mV higher at ss (uvlo alone). In the same spec check the startup bench then peaks at 4.396 V (fast range) and 4.480 V (low range) at ff_cold (4.339 and 4.397 V before), at 4.440 and 4.542 V at ff, 85 C, 5.25 V, a case no row judges (at most 4.38 V before), and the fast range at ff, 85 C, 5.25 V ends its run with a spread of 73.6 mV (65.0 mV before); the dutystep bench reaches 4.450 V at ff_cold in the low range (4.415 V before). The low-range rail at ff_cold moves by tens of millivolts with small changes: single reruns of that case, 16 us from enable, ended at 4.364 V before the mend and at 4.428 V with it, 4.396 V with the timer capacitor back at 16 um, 4.493 V with RPRL back at 50 um, 4.402 V with both and 4.463 V without the tail floor. With the timer capacitor at 16 um OK also rose once below 3.5 V at ff_cold in the fast range. MNG 1.5 um (VPB 25 mV higher at tt and 32 to 40 mV higher at ss) brought ff_cold to 4.331 and 4.421 V, the spread at ff, 85 C, 5.25 V to 31.7 mV and the dutystep bench at ff_cold to 4.395 V, but the fast range at ss_cold and ss_hot then ended its start with spreads of 75.6 and 62.8 mV, the rail at ss_hot still rising at 3.96 V, where startup_settled holds with 1.8 um; so 1.8 um is kept, and startup_peak, startup_settled_ff_hot_high and dutystep_rail_max stand in signoff/pending with their new figures. A master for VPB that copied the old operating point (a 4 by 2 um pfet on VPB at a high drain voltage into an nfet mirror that feeds the diode stack) put VPB 24 to 39 mV high at ff, because the mirror's two drains sit 2.5 V apart, and VREF overshot to 1.47 to 1.67 V at ff; it was not taken further.

   The ron bench read 172 ohm at ss_hot with the mended reference: it took the OK latch from the operating point, which, in the sign-off's compatibility mode, now left it clear, so the high side never turned on. It presets the rail loop and the OK latch as the switching decks do and reads 2.00 ohm.

Rail after duty steps at ss_hot
   The dutystep bench (bench/dutystep.sp) starts the whole circuit from an empty CBOOT with the hold and the latches where EN low leaves them, runs at 50% duty until the loop has settled (19 periods in the fast range, 14 in the low range), then at 5%, 95% and 50% duty for eight periods each. In its design run of the circuit before the mend of the reference (extracted core, four corners, both ranges) the rail from the first duty step on stays within 4.029 to 4.415 V except at ss_hot in the fast range, where it falls to 3.959 V: through the 5% phase the hold falls from 1.78 to 1.67 V with the rail's lowest point in each period at 4.09 to 4.17 V, and through the 95% phase the hold keeps falling by 10 to 30 mV a period, to 1.50 V, while the rail falls by about 22 mV a period; the hold turns up only once the duty is back at 50%, and the rail reaches its lowest 0.5 us after that and is back at 4.0 V 1.0 us later. At ss_hot the rail settles only about 0.1 V above 4.0 V (4.04 to 4.09 V at its lowest in each of the four periods before the first step, which still rise), and the bootstrap switch restores only part of the droop in the short low phase of 95% duty; a rerun of the ss_hot case with the samples saved (whose loop took other steps and whose rail fell only to 4.03 V) shows why the loop keeps stepping down at 95% duty: the SW sample less the VSS sample (FSH less FRH), which each comparator subtracts from its tap, reads about -8 mV there against +15 mV at 50% duty, and through the divider (a tap is about 0.29 of the rail) that 23 mV moves every trip point by about 80 mV of rail, so the 4.30 V comparator reads above with the rail at 4.22 V at its sample. That the same deck took other loop steps when more nodes were saved also shows how close to its thresholds the loop decides there. The same runs read 4.401 V at tt and 4.415 V at ff_cold in the low range, above the 4.4 V limit; that cause is not analysed yet. No mend of the sampling has been tried. With the mended reference (reference and lockout over mismatch), whose VREF at ss_hot sits 7 mV higher, the lowest rail at ss_hot in the fast range is 4.017 V, so dutystep_rail_min is met, by 17 mV and with the loop still stepping down through the 95% phase; the low range reads 4.412 V at tt and 4.450 V at ff_cold, and dutystep_rail_max stands in signoff/pending (spec check of the circuit with the mended reference, design run).

Rail loop
---------

The figures below come from the function bench run on the loop while it was designed, and from a block testbench of the pump, clamp and switch alone (CBOOT with a 27 pC load per period, SW and LON from sources).

Clamp overrun by the pump edge
   With a 4 pF pump capacitor and the clamp enabled by PD itself, PG overshot to 8.2 V for about a nanosecond before the replicas caught it, and the switch charged the rail to VDDH in that time whatever SETPOINT was. The pump capacitor is now 1.35 pF, the clamp switch is turned on by PE two inverter delays ahead of PD, the PD pull-up is 10 um so that PG rises in about 2 ns, and the replicas are 80 um. In the block testbench the rail at the end of a recharge then follows SETPOINT with a slope of about 0.9 at every corner, and moves by at most 10 mV between 5% and 95% duty.

Clamp current outside LON
   While SW is high PG sits at VDDH, which at 5.25 V can exceed SETPOINT plus two thresholds, so the clamp drew 0.78 mA from VDDH into SETPOINT at 95% duty (block testbench at ff, -40 C). The clamp now has a series switch that conducts only while the pump is driven.

Step pulse from the blanking delay
   The first step pulse reused the 70 ns blanking delay of the OK judge, so each packet moved the hold capacitor by 0.2 V instead of 30 mV. The step pulse now has its own chain of four inverters (2.9 ns).

Samples without hold capacitors
   Without capacitors of their own the sampled taps were moved by about 1 V by the charge that their switches injected as they opened. Each sample now has about 55 fF of MIM.

Reset channel draining the rail
   With the samples wrong, OK fell, and the reset channel that is held on while OK is low drew 0.42 mA from CBOOT, which took the rail down to 1.4 V in the low range. Correct samples keep OK high in operation.

Switch node sample below VSS
   At 25% duty SW falls to -0.75 V as the low side turns off. The nmos sample switch then conducted with its gate at 0 V and its junction forward biased, and the held SW sample drifted to -0.28 V, so the loop stepped down while the rail fell below 4.0 V. SW is now level shifted by a pfet follower, matched to the one on VSS, before it is sampled, so the sampled node never goes below VSS.

Divider load during a long LON
   A divider that conducted for the whole of LON drew about 85 uA from CBOOT after the recharge had ended, which took 0.36 V off the rail every period in the low range at 5% duty. The divider now conducts only during a 3.9 ns sense window from the rise of LON, and the taps are sampled at its end.

Slow sample settling
   In the 3.9 ns window the samples settled with a time constant of about 1.5 ns after the kick from the tap clamps, so each sample kept part of the one before. The window was made eight inverters long (about 5 ns), which left an offset that moved with corner and duty: in the second sign-off run of the loop the rail peaked near 4.12 V at ss_hot and near 4.38 to 4.48 V at ff_cold in the fast range. Three causes were found with the function bench at 95% duty, where LON lasts only about 4 ns at ss_hot. The slowest mode of the divider was its whole tap capacitance charging through the top resistor, so the divider is now four resistors in parallel (5 kohm in all). The divider switch and its cascodes, 8 um each, carried 16% of the tap voltage and moved it by about 10% over corners, so they are now 128 um and drop about 45 mV. The sample switches closed together with the divider and were kicked up by the clamped tap nodes, so the samples now connect about 1 ns after the divider (the sense window ANDed with a copy delayed by two long-channel inverters) and open before it stops.

Floating up-packet gate
   The pull-ups of the two up-packet NAND gates had their gates on STEPB while the series nmos used STEP. With the rail below the threshold the gate output floated between step pulses and fought the nmos during them, so up packets leaked in at random and the loop settled about 0.3 V low at ss_hot. The pull-ups now take STEP. It was found while uvlo was drawn.

Pump held down at an empty rail
   From an empty CBOOT the rail rose by only about 0.25 V per microsecond after BGOOD (startup bench at ss_hot, fast range: 0.59 V after 4 us). With BST near 0 V, the device that holds PG at BST outside LON (gate at VDDH) was fully on, and the pump, 1.35 pF behind a 10 um pull-up, could not lift PG against it. Its gate is now PDB, so it is off while the pump is driven. The rail then reaches 90% of its final value 3.4 us after enable at tt in the fast range and 7.3 us at ss_hot in the low range (startup bench, schematic).

Stress at the freewheeling peak
   The soa runs at 25% and 75% duty (5.25 V) gave |Vgs| of 7.0 to 9.1 V on the last device of the PG-to-BST diode stack, whose inner nodes float while SW is high, and |Vgd| and |Vds| up to 10.9 V on the inner nodes of the series pfets in the packet logic of uvlo. The diode stack is removed, since the replica clamp limits PG. In the packet logic the inner node swung from VDDH to -5.4 V within 2 ns as STEPB rose, which no charge path in the circuit explains. The static input (the decision latch) now sits next to VDDH, so the inner node is held at VDDH whenever that input is low. The runs then showed the stress that was hidden behind these. The level-shift load nodes in hs_driver lagged SW on its 20 V/ns fall and stood 6.6 V above it, so each has a 1 um pfet clamp to BST. PG dipped to 4.2 V after the pump edge while BST rose to 10.3 V, so the device that returns PG to VDDH is now 16 um. The divider cascode and the SW clamp in uvlo had VDDH on their gates while SW rang 0.8 V below ground, so the cascode gate is now a threshold below VDDH (VCAS) and the SW clamp conducts only while LON is high. Two long-channel inverters in the lockout and timer paths were kicked 0.7 V below VSS when their inputs fell in 0.2 ns, and each output now has 0.3 pF. In the soa run at tt, fast range, 25% duty and 5.25 V, the largest |Vgd| and |Vds| are then 6.3 and 6.5 V. |Vgs| is still up to 5.7 V on small logic gates in nonoverlap, the level shifter and hs_driver, whose outputs overshoot VDDH (5.32 V at its peak) by about 0.35 V on fast edges, against 5.5 V.

Reference moved by the bias kicks
   VREF, with 10 fF of wire load, took the gate kicks of the five comparators and read 1.19 to 1.25 V at the sample instants at tt. It now has 2 pF. After each window the follower that matches SW (FRF) drifted by 60 mV for about 70 ns, because the drain of the 24 um SW follower bias swung with SW and kicked VPB. The SW clamp now passes SW only while LON is high, and FRF and VREF are sampled with the taps by the same switches onto the same 0.2 pF holds, so the charge that the switches inject is common to all four comparator inputs. A 0.8 pF capacitor from VPB to VDDH was tried as well, but it slowed the bandgap loop so far that at ff_cold the reference settled near 0.94 V and BGOOD never rose in the startup bench, so it was removed.

Loop steps larger than the droop
   The large down packet moved the hold capacitor by about 74 mV a period, while the rail can only fall by its droop (about 40 mV a period in the fast range), so the loop wound up and cycled over 0.2 V. All four packet sources are now half as wide.

Compatibility mode of the design runs
   Sign-off runs ngspice in HSPICE compatibility mode, as its logs say ("hs a"). Some design runs of the loop were made in ngspice's default mode instead, where VREF comes out 1.192 V at ss_hot against 1.166 V in sign-off, so the loop's trip point at ss_hot is about 0.1 V lower in sign-off than in those runs. The figures of the rail loop notes above that name design runs of the function or startup bench (sample settling, the bias kicks, the preset and the VPB capacitor) were taken in the default mode; the sign-off figures are in the README. The design runs are back in the sign-off's mode.

Rail drain while disabled
   While OK was low the reset channel of the level shifter was held on, which drew about 0.5 mA from CBOOT. With EN low the pump stops, so the rail fell from 4.2 V to 2.3 V in six periods (loop bench, EN case, fast range, tt) and had not recovered 2 us after EN rose. A weak hold channel now keeps the high-side latches reset while OK is low, with a long-channel load that takes about 1.6 uA from CBOOT, and the 0.5 mA channel carries only pulses, one of them when OK falls. The loop bench then gives 4.11 to 4.25 V in the fast range and 4.09 to 4.37 V in the low range through EN off and on at tt (design runs).

Long-channel sink of the hold channel
   In the sign-off's soa runs at 75% duty, where EN falls mid-cycle and OKB rises, the node between the cascode MKH and the 20 um long sink MCH of the hold channel jumped to about 26 V for a nanosecond, and the soa rows read |Vgs| up to 21.7 V, |Vgd| up to 23.4 V and |Vds| up to 26.9 V on those two devices. The quasi-static charge model hands a share of the channel charge to each diffusion at once, so a 5 V gate step on 10 um2 of channel puts a few hundred femtocoulombs on a node of a few femtofarads, which no junction clamps in that direction. MCH is now a 0.5 um switch, because the 20 um pfet loads already set the 1.6 uA hold current and their gates follow SW with their sources at BST. The soa run at ss_hot, 75% duty, fast range, 5.25 V then gives |Vgd| 6.6 V and |Vds| 6.8 V at most, and the EN case of the loop bench gives 4.10 to 4.25 V in the fast range at tt (design runs). A 100 fF capacitor on the inner node also removed the jump and was not kept.

Set point preset on a charged rail
   The hold capacitor was preset to two nfet thresholds whenever BGOOD was low, which is also the case while EN is low. That preset is 0.3 V above the settled hold at tt and 0.55 V above it at ss_cold, so after EN rose the rail overshot to 4.54 V in the low range. The preset was then made to wait also for a held rail sample below 3.5 V, so that only a rail that starts empty was preset. From an empty rail the first recharges still overshot at the cold corners (4.49 V at ss_cold and 4.67 V at ff_cold, 3.9 us into the fast-range startup bench) before the loop stepped down. That gate and the preset of two thresholds are gone (next entry).

Start-up from the state that EN low leaves
   The startup bench used to preset the hold capacitor at 1.65 V, the rail samples at their taps and the OK latch, and its runs ended at 4 us (fast range) and 8 us (low range), so it never saw the loop start from the state that EN low leaves. Without those presets the old circuit fails in two ways. At ff and 85 C the lower comparator, which has seen no sample yet, holds BELOW low, so the hold preset (gated by BELOW while BGOOD is low) never acts and the hold climbs one packet a period from 0 V, and the OK latch is set at the rise of BGOOD by comparator outputs that have seen no sample, with the rail near 0.4 V. At the locked corners the preset of two nfet thresholds lies 0.2 to 0.6 V above the settled hold (2.05 V against about 1.74 V at tt, 2.23 V against 1.63 V at ss_cold), and the loop steps up while SETPOINT is still rising from its operating point with EN low, so the rail overshoots above 4.4 V and the loop, which can lower the rail only by the droop, takes microseconds to bring it back. The bench now leaves those nodes where the operating point with EN low puts them, runs until the rail has settled and times the rail at 90% against the settled rail, and the rows startup_peak, startup_ok_early and the rows at ff and 85 C judge the start.

   The mend, in uvlo: while BGOOD is low the hold is preset, through MNPRS, to VPR, a PNP base-emitter voltage (QPR) plus the drop of the bandgap's PTAT current in RPR, about 1.55 V at -40 C, 1.65 V at 27 C and 1.73 V at 85 C, below the hold that the loop settles at; the five tap holds and the two follower holds are cleared and the reference hold follows VREF, so every comparator reads an empty rail and OK can only be set by a sample; and two small pfets lift SETPOINT from the rise of EN to the rise of BGOOD, so that the follower settles it from above. Three further attempts, each in design runs of the startup bench from the extracted core, shaped the loop's start:

   #. Large up packets waited for OK. The fast range met every row (peaks 4.21 to 4.38 V), but in the low range the rail peaked at 4.400 V at tt and 4.415 V at ff_cold, and at ss_hot its period means still spread by 71 mV 16 us after enable, because the hold had to climb 0.15 to 0.25 V from the preset, partly in small packets before OK. Without that wait the peaks were 4.407 V (tt, low range) and 4.401 V (ff_cold, fast range).
   #. VPR 0.07 V higher in the low range, whose hold settles higher (RPRL, shorted by MNPRR while RANGE is high; uvlo now has a RANGE input). The low range settled (8 and 20 mV at ss_hot and ss_cold) but peaked higher, 4.453 V at tt and 4.441 V at ff_cold: the large packets wound the hold up while the rail was still approaching.
   #. A latch (LW, two NAND gates) that allows the large up packets only after the first sample above 4.20 V and is cleared while BGOOD is low, so the start takes small packets only. This is the circuit now. With it the rail peaks at 4.172 to 4.397 V after enable at the four corners in both ranges except tt in the low range, 4.410 V: there the rail keeps rising for three to four periods after the hold stops, because the bootstrap switch closes the last tens of millivolts slowly, so the loop turns late (startup_peak stays in signoff/pending). OK never rises below 3.5 V, the rail reaches 90% of its settled value in 1.95 to 4.33 us, and the last four period means of each run spread by 27 mV at most. At ff and 85 C the rail reaches 90% in 1.94 to 4.31 us and peaks at 4.09 to 4.38 V, and the fast range at 5.25 V still swings by 65 mV at the end of its 6 us run (startup_settled_ff_hot_high, signoff/pending). In the same circuit the loop bench's EN case at tt stays within 4.152 to 4.225 V (fast range) and 4.133 to 4.313 V (low range), and the function bench at tt and 50% duty within 4.165 to 4.287 V and 4.176 to 4.236 V; the poweron bench settled in 5.5 to 6.0 us at the four corners with the first attempt (design runs of the circuit as committed, extracted core).

Whole circuit
-------------

Enable transient does not complete
   The startup bench first preset the tank for steady switching while the driver was still held off, so the free-running load drove SW through the body diodes and ngspice crawled with femtosecond steps about 0.6 us into the run. With the load at rest, as it is at enable, the run stopped 47 ns in with "timestep too small" on EN_H, still with EN low. The preset held BST at 0 V while the operating point left SW at 0.245 V, so BST followed SW below ground through CBOOT. Every whole-circuit bench now presets SW at 0 V together with BST, and the enable runs complete (see the pump note above for what they show).

Operating point with the high side on
   Presetting SW at 0 V in every steady-state bench removed the collapse at enable, but where the operating point came out with the high side on, the preset held SW against it. In the trim sweep at ff_cold (low range, code 5, 27 C) the operating point drew 0.66 A from PVDD, and the run crawled past its 60-minute limit. The benches now preset both high-side latches reset, in agreement with SW at 0 V, and the enable runs with forced-set latches preset SW at PVDD with the high side on. The forced-set enable run at tt in the fast range then shows no overlap (startup bench, 67 mA peak from PVDD).

Floating node in the window gate
   The NAND that forms the sample window has both inputs low in the operating point, so its series node floats, and at tt the operating point failed and fell back to a transient one that started with the rail at 2.7 V. The whole-circuit benches preset that node at 0 V (bench/rig.spice).

Simulation time
   With a maximum step of 20 ps every whole-circuit microsecond took about eight minutes. A maximum step of 0.5 ns, KLU and loosened tolerances (reltol 2e-3, abstol 1e-10, vntol 5e-6) bring it to about one minute, and moved the dead time by under 0.1 ns in the spread bench at tt.

Bandgap start-up nodes below ground
   In the startup bench the inner nodes of the five 20 um pfets that pull the bandgap's start-up node SU up fell to about -25 V for a nanosecond after EN rose, for the same reason as in the hold channel above: their gates were switched by ENB. With the gates tied to VSS and a short switch at the VDDH end, SU1 still fell to -30 V, because the switch stepped the source of the first long device by 3 V and a pfet diffusion has no junction that clamps below VSS. The switch (MPSUE, 0.5 um) now sits at the SU end. The chain is always on and rests at VDDH while EN is low, so its nodes only fall when MPSUE closes, and a pfet diffusion pushed the other way is clamped by its n-well. The startup bench at tt in the fast range then gives |Vgd| 6.0 V and |Vds| 7.6 V at most, and the rail reaches 90% in 3.44 us (design run).

Start-up time after the preset change
   With the PG, SETPOINT and clamp-stack preset gone (operating point note below), the empty-rail startup bench starts SETPOINT from its own operating point with EN low instead of from 2.65 V, and the rail takes longer to reach 90%: 3.44 us at tt in the fast range against 2.19 us in the sign-off of commit bde3682, 6.32 us at tt and 7.32 us at ss_hot in the low range (design runs, limit 10 us). The old preset was not a state the circuit reaches, so the longer figures stood until the start-up mend (start-up from the state that EN low leaves, above). CBOOT made 50% larger (below) leaves it at 7.32 us at ss_hot in the low range (design run), because the settling of SETPOINT, not the charge, sets that time.

Crossed corners
   Each block's shortest bench was run once, outside the sign-off, at five corners that cross the locked ones: ss at -40 C and at 85 C with 5.25 V, ff at 85 C with 4.5 V, and passives against transistors (ss at 85 C and 4.5 V with resistors and capacitors low, ff at -40 C and 5.25 V with them high). level_shifter, nonoverlap and power_stage work at all five: every dead time is positive, 1.51 to 3.52 ns at code 4, and the high-side on-resistance of the extracted core is 1.14 to 1.77 ohm. Code 7 gives up to 4.8 ns at the cold and high-supply crossings, which only matters if the trim picks it. The start-up from an empty rail first failed at both cold crossings with 5.25 V, because a 0.8 pF capacitor on VPB had slowed the bandgap loop (reference moved by the bias kicks, above); without it the rail reaches 90% in 2.4 us at ff_cold. The rail in the function bench at 50% duty misses its window at four crossings: up to 4.55 V at ss, -40 C, 5.25 V, 4.44 V at ff, -40 C, 5.25 V with passives high, down to 3.82 V at ff, 85 C, 4.5 V, and 3.91 V at ss, 85 C, 4.5 V with passives low. The trip point of the loop moves by about -1.8 mV/K and +0.2 V/V of VDDH, more than the reference and the divider explain, so the rest comes from the sampling and is not found yet. In the low range at ss, -40 C, 5.25 V the operating point failed and the run started from a transient one with the rail at 1.9 V, and two cycles were missed. The function bench at 50% duty was run again at the five crossings with RVS and CB2 (rail loop notes below, design runs, extracted core): no cycle is missed and the low range at ss, -40 C, 5.25 V keeps its operating point, but the rail still reaches 4.51 V (fast range) and 4.45 V (low range) at ss, -40 C, 5.25 V and 4.42 V at ff, -40 C, 5.25 V with passives high, and falls to 3.90 V at ff, 85 C, 4.5 V and 3.93 V at ss, 85 C, 4.5 V with passives low, both in the fast range; ss at 85 C with 5.25 V stays within 4.20 to 4.35 V. With the start-up mend the same runs give 4.516 and 4.450 V at ss, -40 C, 5.25 V, 4.428 V at ff, -40 C, 5.25 V with passives high, 3.903 V at ff, 85 C, 4.5 V and 3.927 V at ss, 85 C, 4.5 V with passives low (design runs, extracted core). These stand in signoff/pending (crossed_corners).

Operating point of the low-range runs at ss_cold
   At ss_cold the operating point of the low-range decks (low, function) failed in the sign-off of commit bde3682 (gmin and source stepping), and the runs started from a transient operating point, so the efficiency (74.2%) and the function runs (two missed cycles, the rail down to 3.2 V) were taken while the circuit recovered from that start. The trim decks at ss_cold, ss_hot and ff_cold failed the same way. The cause was a preset of PG, SETPOINT and the clamp stack in bench/tank.spice, added against a failed operating point that was seen in ngspice's default mode. The singular node that ngspice named is the emitter of the eightfold PNP of the bandgap, which has a second, zero-current operating point. That preset is gone, and bench/rig.spice now presets the bandgap's nodes (VA, VB, the two emitters, VREF and the error amplifier's output) at their running values whenever the supplies are up and EN is high. The operating points of the three trim decks converge, the low bench at ss_cold gives 92.2% and the function bench at ss_cold in the low range at 75% duty gives no bad cycle and a rail of 4.16 to 4.28 V (design runs in the sign-off's compatibility mode).

Stress read in the extraction's terminal order
   The soa script took each transistor's source from its position in the netlist. The extraction names the two diffusions of the symmetric 5 V devices in either order, and in power_stage it named PVDD as the source of two high-side fingers, so the 25% runs read |Vgs| up to 6.09 V on a high-side device that was off, with its gate and SW at -0.82 V in the dead time and PVDD at 5.27 V, which is its gate-drain voltage. The script now takes the source from the bias at each time point (the lower diffusion of an nfet, the higher of a pfet), which reads the same device the same way in the schematic and in the extraction. Read that way, the 25% runs of the same sign-off give 5.93 to 6.02 V, all of it on small logic gates (below).

Logic overshoot against the gate limit
   With VDDH at 5.25 V the gate limit of 5.5 V leaves 0.25 V for overshoot, and the fast edges of the logic in uvlo, nonoverlap, hs_driver and level_shifter overshoot both rails through the gate-drain capacitance of the next stage. A node such as STEPB in uvlo rises about 0.3 V above VDDH while the drain it switches dips about 0.45 V below VSS, so 65 devices read more than 5.5 V and the worst 6.02 V (soa runs at 25% duty, sign-off of commit bde3682, read as above). An estimated wire load of 5 fF on every internal node of the four cells, tried in a design run (soa bench, tt, 25% duty, fast range), brings the worst to 5.77 V and leaves 16 devices above 5.5 V, so wire loads alone do not meet the row. soa_vgs stays open.

Reference low at the slow corner
   The rail's trip point is VREF over the tap ratio, and VREF comes out 1.1995 V at tt and 27 C, 1.1931 V at ss and -40 C, 1.1657 V at ss and 85 C and 1.2017 V at ff and -40 C (operating points of uvlo alone at VDDH = 4.75 V). The 34 mV at ss_hot alone moves the trip point down by about 0.12 V, which is most of why the rail's lowest value at ss_hot sits near 3.97 V while tt sits near 4.13 V. Two changes were tried in the same runs and not kept. A longer R2 (175 um instead of 165 um) flattens VREF over temperature at tt but leaves ss 17 to 30 mV below tt at both ends, because the ss corner shifts the whole curve. Sizing the second-stage nfet of the error amplifier for the current density of its load (4 um instead of 2 um) moves VREF by 6 mV at every corner and leaves the spread as it was. The spread is a process shift of the reference, so it has to be taken from the rail's other terms, the droop first.

Charge taken from CBOOT while the high side is on
   The droop row measures the highest rail in the low phase less the rail at the end of the next high phase. With the BST well cut to the last stages (the pull-down resistors moved to a deep n-well of their own at PVDD), the extracted BST net has 0.09 pF to VSS instead of 1.19 pF, and the droop fell from 0.101 to 0.090 V at tt and from 0.119 to 0.106 V at ff_cold (fast bench, design runs). Zero-volt sources in series with each block's BST port and with CBOOT (fast bench, ff_cold, last period) show where the rest goes: of 21.5 pC that CBOOT gives at the rise of SW, 16.3 pC go into power_stage (the gate charge of the four segments and the last stages), 4.3 pC into the floating logic of hs_driver, 0.6 pC into the rail divider and 0.2 pC into the well junctions. Over the rest of the high phase a further 3.5 pC leave, about 24 uA inside hs_driver and 7 uA in power_stage, which is more than the 5 uA of floating quiescent current that the design review allowed.

   The currents of every floating device at BST in a later run (fast bench, extracted core, ff_cold, design of commit ab05a84) do not bear that estimate out: together they draw about 3.5 uA over the high phase, and the rail falls by 3.4 mV, about 1 pC, over the 110 ns after the rise. The row is made of two terms. The step at the rise of SW is 84 mV, about 24 pC, most of it the gate charge of the segments, which their on-resistance sets. The other 15 mV fall in the low phase, after the recharge has peaked: the rail divider draws about 0.84 mA for the rest of its 5 ns sense window, which the taps need to settle. CBOOT therefore gained 80 cap_mim_m3_2 cells (CB2) stacked over its 160 cap_mim_m3_1 cells, with SW on the outer plates (metal 3 and metal 5) and BST on the shared metal 4, which adds 145 pF in no added area. The droop is then 0.060 V at tt and 0.071 V at ff_cold (fast bench, extracted core, design runs with the VREF sample below).

Rail held high by the switch charge of the samples
   The loop compares the held tap less the held SW with the held VREF less the held follower of VSS, all on equal 0.2 pF holds behind equal 2 um switches, so that the charge each switch leaves on its hold as the window closes is common to all four inputs. In the fast bench at ff_cold, in three of the last four periods, the tap and follower holds stepped by -0.047 to -0.057 V at the close and the VREF hold by only -0.031 to -0.033 V, because the 2 pF capacitor on VREF took the switch charge on the source side. The comparator read the rail about 0.1 V low, so the loop held the rail at the end of the window near 4.36 V at ff_cold and 4.35 V at tt instead of 4.25 V, and the rail peaked at 4.40 V at ff_cold. A 3.7 kohm resistor (RVS, res_high_po 0.35 by 3 um) between VREF and its switch gives that hold a source resistance like the taps' and the followers', and its step at the close is then -0.033 to -0.052 V, with the others at -0.036 to -0.054 V. The fast bench then peaks at 4.35 V at ff_cold and 4.31 V at tt; a 0.7 kohm resistor (1 by 1 um) left the VREF hold about 0.01 V short of the others (design runs, extracted core).

Rail walk at ff_cold from the preset
   The sign-off of commit ab05a84 read 4.443 V in the function bench at ff_cold in the fast range at 25% duty. The same run lengthened to 5 us shows the period peaks rising from 4.26 V to 4.443 V at 1.75 us and settling at 4.29 to 4.30 V after 4 us: the loop walked up from the fixed hold preset, which sits below its settled value there, and overshot. With RVS and CB2 (above) the 2 us run peaks at 4.37 V (design runs, extracted core).

Steps of 2 ns in the startup bench
   Commit ab05a84 let the startup and poweron benches take steps of up to 2 ns between edges. The rail's t90 and the power-on settle did not move, but the stress that the soa script prints for the startup runs did: at ss_hot in the low range the series nodes of a NAND in uvlo (qb_0 and qb_1, under MNAQB1 and MNAQB2) jumped to 15 and 18 V within one step when BGOOD rose, and the printed |Vgd| reached 17.7 to 18.8 V, against 5.5 and 5.3 V with steps of 0.5 ns (design runs, extracted core). A series node of a NAND cannot rise above its supply, so the jump is an artefact of the step, and the startup bench went back to steps of 0.5 ns. It no longer prints stress, and its empty-rail runs now take steps of up to 1 ns, which moved the rail's peak from 4.400 to 4.399 V and its spread from 37.0 to 37.9 mV, with t90 unchanged (tt, low range, first attempt of the start-up mend, design runs); its forced-set runs keep 0.5 ns for the overlap. The poweron bench prints no stress and keeps the 2 ns steps. The same steps in the function bench saved 16% of its time but moved the rail by 2 mV, and in the loop bench they moved the rail's highest value by 13 mV, both more than the margins of rail_max and loop_rail_max at the time, so those benches keep steps of 0.5 ns (design runs).
