* poplna start-up figures at the end of one run
* Needs arrival, the end of the reference's ramp or the run's last event. Where vcas_op is set
* (the operating point of benches/startup.spice), vcas is held to it too.
.control
let last = length(time) - 1
let core_p = i(l.xls_p.l1)[last]
let core_n = i(l.xls_n.l1)[last]
let reference = i(viref_pin)[last]
let vcas_end = v(xlna.vcas)[last]
if reference = 0
  echo "startup: no reference current at the end of the run"
  quit 1
end

* core current per side against 12 times the reference
let error_p = 100 * abs(core_p / (12 * reference) - 1)
let error_n = 100 * abs(core_n / (12 * reference) - 1)
let current_error = error_p
if error_n > current_error
  let current_error = error_n
end
let core_p_ua = 1e6 * core_p
let core_n_ua = 1e6 * core_n
if $?vcas_op
  let vcas_error = 1e3 * abs(vcas_end - $vcas_op)
end

* time from arrival to the p side's current within 3% of its end value
* It reads 0 where the current follows a slow ramp closer than that.
let within = 0.97 * core_p
meas tran settled when i(l.xls_p.l1)=$&within rise=last
let settle_us = 1e6 * (settled - $arrival)
if settle_us < 0
  let settle_us = 0
end
.endc
