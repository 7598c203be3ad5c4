# ostler-gate

ostler-gate is a half-bridge gate driver on SKY130 for the powerline transmit pin of a metering microcontroller. It turns a 1.8 V PWM stream into a 5 V switch node through an NMOS-only totem pole of nfet_g5v0d10v5 devices. The high side is driven from a floating rail on a bootstrap capacitor that an NMOS switch recharges while the low side is on. The switch gate is lifted above the rail by a charge pump clocked by the carrier, after the cross-coupled voltage doubler of the thesis on integrated wide-band Class-D line drivers (Chapter 4, Section 4.2.1). A rail comparator ends each recharge, and an undervoltage comparator holds the high side off until the rail is valid. Two ranges are pin-selected: four segments at 4 MHz into 100 ohm, or one segment at 1 MHz into 400 ohm.

```
        VDDL              VDDH domain (ground referenced)                      floating domain (BST over SW)
PWM ──► level_shifter ──► nonoverlap ──HI──► hs_driver: pulses ══cascoded set/reset══► latch, pre-driver ──HIN0/1──┐
EN, RANGE, TRIM0..2 ──► level_shifter ─┘ │                                                                       ▼
                                         ├──LIN0/1─────────────────────────────────────────────────────► power_stage ──► SW
                                         └──LON──► hs_driver: pump ──PG──► bootstrap switch ──► CBOOT
uvlo: bandgap, IBIAS, BGOOD ──► nonoverlap      uvlo: rail sense at the CBOOT plates while LON ──STOP, OK──► hs_driver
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

`make typ` netlists the schematics and runs the whole circuit at the typical corner (efficiency and driver loss in the fast range, efficiency in the low range, and the function bench over five duty cycles in each range), printing its figures. `make test` netlists the schematics from source, runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints the open items of signoff/pending. `make trim RANGE=fast` (or `RANGE=low`) is the production trim: it sweeps the eight dead-time codes at 27 C, prints the dead time against code and writes the chosen code to build/trim/RANGE.code.

The project needs `signoff`, the sign-off tool of this workplace, besides ngspice 45, xschem and the SKY130 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending, which holds every figure not yet met and every part not yet built.

## Design

| Cell | Contents |
|---|---|
| level_shifter | VDDL input inverter of thin-oxide devices, cross-coupled pfet_g5v0d10v5 loads over nfet_g5v0d10v5 pull-downs, VDDH output buffers; six instances (PWM, EN, RANGE, TRIM0 to TRIM2) |
| nonoverlap | cross-coupled NOR pair with a current-starved delay cell in each feedback path, starved from IBIAS by an always-on leg of eight units, the three trim bits (4, 2, 1 units) and one fast-range unit; a low-side delay matched to the floating path; low-side pre-drivers (LIN1 held off in the low range); LON once LG0 is near VDDH |
| hs_driver | edge pulses on HI, gated by OK (and by RANGE for segments 1 to 3); three cascoded set and reset channels into 10 kohm floating loads; reset-preferring NOR latches; a floating supply detector that keeps the pre-drivers off below about 2.1 V of rail; CBOOT of 124 cap_mim_m3_1 cells (225 pF); the PG pump, a 2 pF capacitor driven by LON and not STOP, with PG held at the lower of VDDH and BST outside LON and clamped to BST by four diode-connected nfets |
| power_stage | four segments of 325 um high-side and 275 um low-side nfet_g5v0d10v5 (L 0.5 um), gates strapped as segment 0 (HG0, LG0) and segments 1 to 3 (HG1, LG1); last inverters with gate pull-downs; the 400 um bootstrap switch from VDDH to BST; 31 pF of PVDD decoupling |
| uvlo | PNP bandgap with start-up (VREF 1.2 V), 10 uA IBIAS, BGOOD after a settling delay, a cascoded divider across the CBOOT plates switched on by LON, the STOP comparator at 4.22 V, and the OK comparator (rising at 3.7 V, falling at 3.5 V) held between LON pulses |

The leaf cells are xschem schematics in xschem/, each with its symbol. The schematics are generated from the device lists in xschem/draw/ (one script a cell), so the reason for each size sits beside its device in both; edit the script and rerun it with python3. `make netlists` netlists the schematics into build/netlist. The top level netlist/ostler_gate.spice instantiates the cells and carries the wire loads between them.
