* poplna C_ex bank bench: capacitance and Q at codes 0 and 7
* The bank is driven at g with s and vss both at AC ground, so the figures include the
* off switches' junctions to vss and the wiring to the substrate, as the gate sees them.

* supply for the code pins
Vsupply vdd 0 {vdd}

* code 0: every switch off, each pin through 1 kohm to vss
Xbank_off g_off 0 b0_off b1_off b2_off 0 lna_cex_bank
Rb0_off b0_off 0 1k
Rb1_off b1_off 0 1k
Rb2_off b2_off 0 1k
Vdrive_off g_off 0 dc 0 ac 1

* code 7: every switch on, each pin through 1 kohm to vdd
Xbank_on g_on 0 b0_on b1_on b2_on 0 lna_cex_bank
Rb0_on b0_on vdd 1k
Rb1_on b1_on vdd 1k
Rb2_on b2_on vdd 1k
Vdrive_on g_on 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9

* admittance into g
let y_off = -i(vdrive_off) / v(g_off)
let y_on = -i(vdrive_on) / v(g_on)
let c_off = 1e15 * imag(y_off) / (2 * pi * 2.44e9)
let c_on = 1e15 * imag(y_on) / (2 * pi * 2.44e9)
let q_off = imag(y_off) / real(y_off)
let q_on = imag(y_on) / real(y_on)
echo "c_code0_ff = $&c_off"
echo "q_code0 = $&q_off"
echo "c_code7_ff = $&c_on"
echo "q_code7 = $&q_on"
.endc
.end
