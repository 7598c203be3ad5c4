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
