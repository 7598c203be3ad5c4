* floating rail at fast 25% and 95% and low 95% duty, from the steady-state preset; the post
* script reads the last four periods of each run and the spread of their means, which shows
* whether the loop has walked to the set point of the sample and settled by then
.include $ROOT/netlist/ostler_gate.spice
.include $ROOT/bench/rig.spice
.include $ROOT/bench/tank.spice
.include $ROOT/bench/steady.spice
.param range_fast=1 fc={1e6+3e6*range_fast} period={1/fc} rload={400-300*range_fast}
.param duty=0.5 tdin=5n
.save v(pwm) v(sw) v(xdut.bst)
.control
set num_threads=1
foreach case 1 2 3
  if $case = 3
    alterparam range_fast=0
    alterparam duty=0.95
  else
    alterparam range_fast=1
    alterparam duty=0.25
    if $case = 2
      alterparam duty=0.95
    end
  end
  reset
  if $case = 3
    tran 0.5n 6u
  else
    tran 0.5n 2u
  end
  write rail_{$case}.raw
  destroy all
end
.endc
.end
