* poplna start-up bench: supply and reference ramped from zero
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* codes held at the middle of both banks, since start-up needs no trim
.param cex_code=3 tank_code=2

* ramps
* dc_run = 1 turns every ramp into its final value for the reference operating point.
* ref_on is when the reference begins its 100 ns rise.
.param dc_run=0 ref_on=0
.param supply_start={dc_run*vdd} ref_start={dc_run*iref_scale*125u}
Vsupply vsup 0 pwl(0 {supply_start} 100n {vdd})
Vrefsup vref 0 pwl(0 {supply_start} 100n {vdd})
Iref vref iref_src pwl(0 {ref_start} {ref_on} {ref_start} {ref_on+100n} {iref_scale*125u})

* source side quiet, through the board's 50 ohm
Vdrv_p drv_p 0 0
Vdrv_n drv_n 0 0
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

.control
set num_threads=1

* operating point with supply and reference at their final values
alterparam dc_run = 1
reset
op
set vcas_op = "$&v(xlna.vcas)"
echo "startup_vcas_op_v = $vcas_op"
alterparam dc_run = 0
.endc

* reference with the supply, from zero
* Each run is 12 us long, because the gates charge the board's 10 pF DC blocks through the
* 100 kohm feeds, a time constant of about 1 us, and the core current comes within 3% only
* about 6 time constants after the reference.
.control
alterparam ref_on = 0
reset
tran 1n 12u 0 10n
.endc
.include benches/startup_case.inc
.control
set current_with = "$&current_error"
set vcas_with = "$&vcas_error"
echo "startup_with_supply_current_error_pct = $current_with"
echo "startup_with_supply_vcas_error_mv = $vcas_with"
let settle_us = 1e6 * settled
echo "startup_with_supply_settle_us = $&settle_us"
.endc

* reference 1 us late
.control
alterparam ref_on = 1u
reset
tran 1n 12u 0 10n
.endc
.include benches/startup_case.inc
.control
echo "startup_late_reference_current_error_pct = $&current_error"
echo "startup_late_reference_vcas_error_mv = $&vcas_error"
let settle_us = 1e6 * (settled - 1u)
echo "startup_late_reference_settle_us = $&settle_us"

* worst of the two
let worst_current = $current_with
if current_error > worst_current
  let worst_current = current_error
end
let worst_vcas = $vcas_with
if vcas_error > worst_vcas
  let worst_vcas = vcas_error
end
echo "startup_current_error_pct = $&worst_current"
echo "startup_vcas_error_mv = $&worst_vcas"
.endc
.end
