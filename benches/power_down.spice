* poplna power-down bench: en low for 5 us, then high again
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* codes held at the middle of both banks
* Tank code 2 leaves bit 0 low, so its hold divider would draw current if it were not gated.
.param cex_code=3 tank_code=2

* en falls at 1 us and rises at 6 us; ref_on = 0 holds the reference off
.param en_fall=1u en_rise=6u ref_on=1
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {ref_on*iref_scale*125u}

* source side quiet, through the board's 50 ohm
Vdrv_p drv_p 0 0
Vdrv_n drv_n 0 0
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

* reference on: off window, then wake-up
* The run starts from the biased operating point. The core current is read 10 us after en
* rises, and the off current at the end of the off window.
.control
set num_threads=1
save vsupply#branch viref_pin#branch iref en l.xls_p.l1#branch l.xls_n.l1#branch
tran 5n 16u 0 20n
meas tran supply_on find i(vsupply) at=5.99u
meas tran pin_off find v(iref) at=5.99u
meas tran core_p find i(l.xls_p.l1) at=16u
meas tran core_n find i(l.xls_n.l1) at=16u
meas tran reference find i(viref_pin) at=16u
if reference = 0
  echo "power_down: no reference current at the end of the wake-up"
  quit 1
end

* core current per side against 12 times the reference, 10 us after en rises
let error_p = 100 * abs(core_p / (12 * reference) - 1)
let error_n = 100 * abs(core_n / (12 * reference) - 1)
let wake_error = error_p
if error_n > wake_error
  let wake_error = error_n
end

* time from en rising to the p side's current within 3% of its value at the end
* Its end value, not 12 times the reference, so that a mismatch sample whose copy sits a few
* percent low still has a settling time.
let within = 0.97 * core_p
meas tran settled when i(l.xls_p.l1)=$&within rise=last
let settle_us = 1e6 * (settled - 6u)
let off_on_ua = 1e6 * abs(supply_on)
set off_with_reference = "$&off_on_ua"
echo "off_current_reference_on_ua = $&off_on_ua"
echo "iref_off_v = $&pin_off"
echo "wakeup_current_error_pct = $&wake_error"
echo "wakeup_settle_us = $&settle_us"

* reference off through the same off window
alterparam ref_on = 0
reset
tran 5n 6u 0 20n
meas tran supply_off find i(vsupply) at=5.99u
let off_off_ua = 1e6 * abs(supply_off)
echo "off_current_reference_off_ua = $&off_off_ua"

* worst of the two
let off_worst = $off_with_reference
if off_off_ua > off_worst
  let off_worst = off_off_ua
end
echo "off_current_ua = $&off_worst"
.endc
.end
