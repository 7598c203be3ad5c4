* stress over the cycle, both ranges at 10% then 90% duty, EN falling mid-cycle, code 0
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.param range_fast=1 fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param duty=0.1 tdin=5n code=0 en_final=1 ten={4*period+tdin+duty*period/2}
.control
set num_threads=1
foreach fast 1 0
  foreach duty 0.1 0.9
    alterparam range_fast=$fast
    alterparam duty=$duty
    alterparam en_final=1
    if $duty = 0.9
      alterparam en_final=0
    end
    reset
    if $fast = 1
      tran 0.5n 1.25u
    else
      tran 0.5n 5u
    end
    write soa_{$fast}_{$duty}.raw
    destroy all
  end
end
.endc
.end
