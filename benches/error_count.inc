* Error count from the sequencer wrapper, for a .control block
* A program that never raises done counts as 256 errors.
let last = length(time) - 1
let tend = time[last]
let half = v(vdd)[last] / 2
let sequence_errors = 256 * (v(done)[last] lt half)
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let sequence_errors = sequence_errors + weight * (v(err$bit)[last] gt half)
  let weight = weight * 2
end
