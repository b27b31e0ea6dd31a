* poplna start-up: a later run against the 100 ns run and the worst so far
* The same die ends at the same core current whatever the sequence, so the difference from
* the 100 ns run carries none of the mismatch spread that 12 times the reference does.
.control
let sequence_p = 100 * abs(core_p / $fast_p - 1)
let sequence_n = 100 * abs(core_n / $fast_n - 1)
let sequence_error = sequence_p
if sequence_n > sequence_error
  let sequence_error = sequence_n
end
if sequence_error > $sequence_worst
  set sequence_worst = "$&sequence_error"
end
if current_error > $current_worst
  set current_worst = "$&current_error"
end
if vcas_error > $vcas_worst
  set vcas_worst = "$&vcas_error"
end
.endc
