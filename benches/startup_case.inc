* poplna start-up figures at the end of one run
* Needs vcas_op from the operating point of benches/startup.spice.
.control
meas tran core_p find i(l.xls_p.l1) at=12u
meas tran core_n find i(l.xls_n.l1) at=12u
meas tran reference find i(viref_pin) at=12u
meas tran vcas_end find v(xlna.vcas) at=12u

* core current per side against 12 times the reference, and vcas against its operating point
let error_p = 100 * abs(core_p / (12 * reference) - 1)
let error_n = 100 * abs(core_n / (12 * reference) - 1)
let current_error = error_p
if error_n > current_error
  let current_error = error_n
end
let vcas_error = 1e3 * abs(vcas_end - $vcas_op)

* time at which the p side's current comes within 3% of its end value
let within = 0.97 * core_p
meas tran settled when i(l.xls_p.l1)=$&within rise=last
.endc
