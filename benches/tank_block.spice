* poplna tank bank bench: differential capacitance and Q at codes 0 and 3
* Each bank carries the core's current from both outputs through 1 H feeds from tcm, so
* R_tcm sets the outputs' DC level, and is driven differentially through 1 F.

* supply for the bank and the code pins
Vsupply vdd 0 {vdd}

* code 0: both bits low, each pin through 1 kohm to vss
Xbank_off outp_off outn_off tcm_off t0_off t1_off vdd 0 lna_tank_bank
Rt0_off t0_off 0 1k
Rt1_off t1_off 0 1k
Iout_p_off outp_off 0 {iref_scale*1.5m}
Iout_n_off outn_off 0 {iref_scale*1.5m}
Lfeed_p_off tcm_off outp_off 1
Lfeed_n_off tcm_off outn_off 1
Cdrive_p_off outp_off drive_p_off 1
Cdrive_n_off outn_off drive_n_off 1
Vdrive_p_off drive_p_off 0 dc 0 ac 0.5
Vdrive_n_off drive_n_off 0 dc 0 ac 0.5 180

* code 3: both bits high, each pin through 1 kohm to vdd
Xbank_on outp_on outn_on tcm_on t0_on t1_on vdd 0 lna_tank_bank
Rt0_on t0_on vdd 1k
Rt1_on t1_on vdd 1k
Iout_p_on outp_on 0 {iref_scale*1.5m}
Iout_n_on outn_on 0 {iref_scale*1.5m}
Lfeed_p_on tcm_on outp_on 1
Lfeed_n_on tcm_on outn_on 1
Cdrive_p_on outp_on drive_p_on 1
Cdrive_n_on outn_on drive_n_on 1
Vdrive_p_on drive_p_on 0 dc 0 ac 0.5
Vdrive_n_on drive_n_on 0 dc 0 ac 0.5 180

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
.endc
.end
