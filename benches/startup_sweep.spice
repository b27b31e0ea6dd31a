* poplna start-up sweep: one sequence against a 100 ns start of the same die
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* codes held at the middle of both banks, since start-up needs no trim
.param cex_code=3 tank_code=2

* sequence
* The supply and the reference's own supply rise from zero over supply_ramp, and the reference
* current rises at the same rate from ref_delay. From the running state at event_at, en_low
* holds en low for that long and en then rises over en_edge, or dip = 1 drops both supplies to
* 0.6 V for 3 us. Set them with signoff sim's --at.
.param supply_ramp=100n ref_delay=0 en_low=0 dip=0 event_at=12u
.param event_end={en_low > 0 ? event_at+en_low+en_edge : (dip > 0 ? event_at+3.2u : 0)}
.param en_fall={en_low > 0 ? event_at : 1} en_rise={en_low > 0 ? event_at+en_low : 2}
.param dip_at={dip > 0 ? event_at : 1}
.csparam run_end={max(ref_delay+supply_ramp, event_end)+12u}
.csparam last_event={max(ref_delay+supply_ramp, event_end)}
.csparam max_step={max(10n, (ref_delay+supply_ramp)/2000)}
Vsupply vsup 0 pwl(0 0 {supply_ramp} {vdd} {dip_at} {vdd} {dip_at+100n} 0.6 {dip_at+3u} 0.6 {dip_at+3.1u} {vdd})
Vrefsup vref 0 pwl(0 0 {supply_ramp} {vdd} {dip_at} {vdd} {dip_at+100n} 0.6 {dip_at+3u} 0.6 {dip_at+3.1u} {vdd})
Iref vref iref_src pwl({ref_delay} 0 {ref_delay+supply_ramp} {iref_scale*125u})

* source side quiet, through the board's 50 ohm
Vdrv_p drv_p 0 0
Vdrv_n drv_n 0 0
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

.control
set num_threads=1
save l.xls_p.l1#branch l.xls_n.l1#branch viref_pin#branch xlna.vcas

* sequence under test, read 12 us after its last event
set arrival = "$&last_event"
tran 1n $&run_end 0 $&max_step
.endc
.include benches/startup_case.inc
.control
set sequence_p = "$&core_p"
set sequence_n = "$&core_n"
echo "sweep_current_error_pct = $&current_error"
echo "sweep_core_p_ua = $&core_p_ua"
echo "sweep_core_n_ua = $&core_n_ua"
echo "sweep_vcas_v = $&vcas_end"
echo "sweep_settle_us = $&settle_us"

* the same die from a 100 ns ramp of both, no event
alterparam supply_ramp = 100n
alterparam ref_delay = 0
alterparam en_low = 0
alterparam dip = 0
reset
tran 1n 12u 0 10n
let last = length(time) - 1
let fast_p = i(l.xls_p.l1)[last]
let fast_n = i(l.xls_n.l1)[last]
let sequence_error = 100 * abs($sequence_p / fast_p - 1)
let sequence_error_n = 100 * abs($sequence_n / fast_n - 1)
if sequence_error_n > sequence_error
  let sequence_error = sequence_error_n
end
echo "sweep_sequence_error_pct = $&sequence_error"
.endc
.end
