* both ranges at 5% to 95% duty, one preset run each
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param duty=0.5 tdin=5n
.save v(pwm) v(sw) v(xdut.bst) v(xdut.ok)
.control
set num_threads=1
foreach fast 1 0
  foreach duty 0.05 0.25 0.5 0.75 0.95
    alterparam range_fast=$fast
    alterparam duty=$duty
    reset
    if $fast = 1
      tran 0.5n 2u
    else
      tran 0.5n 3.2u
    end
    write function_{$fast}_{$duty}.raw
    destroy all
  end
end
.endc
.end
