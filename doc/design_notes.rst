Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix now in the design.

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
