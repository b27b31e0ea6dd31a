* poplna tank bank bench: differential capacitance and Q at codes 0 and 3, supply current
* Each bank carries the core's current from both outputs through 1 H feeds from tcm, so
* R_tcm sets the outputs' DC level, and is driven differentially through 1 F.

* supply for the bank and the code pins
Vsupply vdd 0 {vdd}

* code 0: both bits low, each pin through 1 kohm to vss
Xbank_off outp_off outn_off tcm_off t0_off t1_off en_off vdd 0 lna_tank_bank
Rt0_off t0_off 0 1k
Rt1_off t1_off 0 1k
Ren_off en_off vdd 1k
Iout_p_off outp_off 0 {iref_scale*1.5m}
Iout_n_off outn_off 0 {iref_scale*1.5m}
Lfeed_p_off tcm_off outp_off 1
Lfeed_n_off tcm_off outn_off 1
Cdrive_p_off outp_off drive_p_off 1
Cdrive_n_off outn_off drive_n_off 1
Vdrive_p_off drive_p_off 0 dc 0 ac 0.5
Vdrive_n_off drive_n_off 0 dc 0 ac 0.5 180

* code 3: both bits high, each pin through 1 kohm to vdd
Xbank_on outp_on outn_on tcm_on t0_on t1_on en_on vdd 0 lna_tank_bank
Rt0_on t0_on vdd 1k
Rt1_on t1_on vdd 1k
Ren_on en_on vdd 1k
Iout_p_on outp_on 0 {iref_scale*1.5m}
Iout_n_on outn_on 0 {iref_scale*1.5m}
Lfeed_p_on tcm_on outp_on 1
Lfeed_n_on tcm_on outn_on 1
Cdrive_p_on outp_on drive_p_on 1
Cdrive_n_on outn_on drive_n_on 1
Vdrive_p_on drive_p_on 0 dc 0 ac 0.5
Vdrive_n_on drive_n_on 0 dc 0 ac 0.5 180

* supply current at code 0, en low and en high
* Each of these banks has a supply of its own and no load on tcm, so its source carries
* only the dividers and leakage.
Vsupply_disabled vdd_disabled 0 {vdd}
Xbank_disabled outp_disabled outn_disabled tcm_disabled t0_disabled t1_disabled en_disabled
+ vdd_disabled 0 lna_tank_bank
Rt0_disabled t0_disabled 0 1k
Rt1_disabled t1_disabled 0 1k
Ren_disabled en_disabled 0 1k
Lfeed_p_disabled tcm_disabled outp_disabled 1
Lfeed_n_disabled tcm_disabled outn_disabled 1
Vsupply_enabled vdd_enabled 0 {vdd}
Xbank_enabled outp_enabled outn_enabled tcm_enabled t0_enabled t1_enabled en_enabled
+ vdd_enabled 0 lna_tank_bank
Rt0_enabled t0_enabled 0 1k
Rt1_enabled t1_enabled 0 1k
Ren_enabled en_enabled vdd_enabled 1k
Lfeed_p_enabled tcm_enabled outp_enabled 1
Lfeed_n_enabled tcm_enabled outn_enabled 1

.control
set num_threads=1
op
let out_dc_off = v(outp_off)
let out_dc_on = v(outp_on)
echo "out_dc_code0_v = $&out_dc_off"
echo "out_dc_code3_v = $&out_dc_on"
ac lin 1 2.44e9 2.44e9

* differential admittance into outp
let y_off = -i(vdrive_p_off) / (v(outp_off) - v(outn_off))
let y_on = -i(vdrive_p_on) / (v(outp_on) - v(outn_on))
let c_off = 1e15 * imag(y_off) / (2 * pi * 2.44e9)
let c_on = 1e15 * imag(y_on) / (2 * pi * 2.44e9)
let q_off = imag(y_off) / real(y_off)
let q_on = imag(y_on) / real(y_on)
echo "c_code0_ff = $&c_off"
echo "q_code0 = $&q_off"
echo "c_code3_ff = $&c_on"
echo "q_code3 = $&q_on"

* Take the supply currents from a transient, because a failed operating point would
* silently become a transient one and its current would not be settled. Shrink the 1 F
* drive capacitors first, because their charge error alone holds the step under 1 ns.
alter cdrive_p_off 1p
alter cdrive_n_off 1p
alter cdrive_p_on 1p
alter cdrive_n_on 1p
save i(vsupply_disabled) i(vsupply_enabled)
tran 10n 2u
meas tran current_disabled avg i(vsupply_disabled) from=1u to=2u
meas tran current_enabled avg i(vsupply_enabled) from=1u to=2u
let disabled_ua = -1e6 * current_disabled
let enabled_ua = -1e6 * current_enabled
echo "supply_current_disabled_ua = $&disabled_ua"
echo "supply_current_enabled_ua = $&enabled_ua"
.endc
.end
