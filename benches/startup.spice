* poplna start-up bench: supply and reference ramped from zero
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* codes held at the middle of both banks, since start-up needs no trim
.param cex_code=3 tank_code=2

* ramps
* dc_run = 1 turns every ramp into its final value for the reference operating point. The
* supply and the reference's own supply rise over supply_ramp, and the reference current over
* ref_ramp from ref_on.
.param dc_run=0 supply_ramp=100n ref_on=0 ref_ramp=100n
.param supply_start={dc_run*vdd} ref_start={dc_run*iref_scale*125u}
Vsupply vsup 0 pwl(0 {supply_start} {supply_ramp} {vdd})
Vrefsup vref 0 pwl(0 {supply_start} {supply_ramp} {vdd})
Iref vref iref_src pwl(0 {ref_start} {ref_on} {ref_start} {ref_on+ref_ramp} {iref_scale*125u})

* source side quiet, through the board's 50 ohm
Vdrv_p drv_p 0 0
Vdrv_n drv_n 0 0
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

.control
set num_threads=1
save l.xls_p.l1#branch l.xls_n.l1#branch viref_pin#branch xlna.vcas

* operating point with supply and reference at their final values
alterparam dc_run = 1
reset
op
set vcas_op = "$&v(xlna.vcas)"
echo "startup_vcas_op_v = $vcas_op"
alterparam dc_run = 0
.endc

* reference with the supply, both in 100 ns
* Each run ends 11 to 12 us after the reference arrives, because the gates charge the
* board's 10 pF DC blocks through the 100 kohm feeds, a time constant of about 1 us, and the
* core current comes within 3% only about 6 time constants after the reference.
.control
set arrival = 0
reset
tran 1n 12u 0 10n
.endc
.include benches/startup_case.inc
.control
set fast_p = "$&core_p"
set fast_n = "$&core_n"
set current_worst = "$&current_error"
set vcas_worst = "$&vcas_error"
set sequence_worst = "0"
echo "startup_with_supply_current_error_pct = $&current_error"
echo "startup_with_supply_core_p_ua = $&core_p_ua"
echo "startup_with_supply_core_n_ua = $&core_n_ua"
echo "startup_with_supply_vcas_error_mv = $&vcas_error"
echo "startup_with_supply_settle_us = $&settle_us"
.endc

* reference 1 us late
.control
alterparam ref_on = 1u
set arrival = 1u
reset
tran 1n 12u 0 10n
.endc
.include benches/startup_case.inc
.include benches/startup_worst.inc
.control
echo "startup_late_reference_current_error_pct = $&current_error"
echo "startup_late_reference_core_p_ua = $&core_p_ua"
echo "startup_late_reference_core_n_ua = $&core_n_ua"
echo "startup_late_reference_vcas_error_mv = $&vcas_error"
echo "startup_late_reference_settle_us = $&settle_us"
.endc

* supply and reference together over 10 us
.control
alterparam supply_ramp = 10u
alterparam ref_on = 0
alterparam ref_ramp = 10u
set arrival = 10u
reset
tran 1n 22u 0 10n
.endc
.include benches/startup_case.inc
.include benches/startup_worst.inc
.control
echo "startup_slow_ramp_current_error_pct = $&current_error"
echo "startup_slow_ramp_core_p_ua = $&core_p_ua"
echo "startup_slow_ramp_core_n_ua = $&core_n_ua"
echo "startup_slow_ramp_vcas_error_mv = $&vcas_error"
.endc

* reference 10 us after a 100 ns supply ramp
.control
alterparam supply_ramp = 100n
alterparam ref_on = 10u
alterparam ref_ramp = 100n
set arrival = 10.1u
reset
tran 1n 22u 0 10n
.endc
.include benches/startup_case.inc
.include benches/startup_worst.inc
.control
echo "startup_later_reference_current_error_pct = $&current_error"
echo "startup_later_reference_core_p_ua = $&core_p_ua"
echo "startup_later_reference_core_n_ua = $&core_n_ua"
echo "startup_later_reference_vcas_error_mv = $&vcas_error"
echo "startup_later_reference_settle_us = $&settle_us"

* worst of the four runs
echo "startup_current_error_pct = $current_worst"
echo "startup_vcas_error_mv = $vcas_worst"
echo "startup_sequence_error_pct = $sequence_worst"
.endc
.end
