* poplna macro alone: differential capacitance between the gate pins
* The macro biases itself from its reference with en high, the C_ex code at 3 and the tank
* code at 0. Each source returns to scm through a 0 V source that stands for Ls and is held
* at AC ground, the outputs and tcm sit at the supply, and a floating source drives inp
* against inn. The figure includes the gate routes, both banks, the input devices and the
* gate feeds' loading.

.param iref_ua = {125*iref_scale}

* supply, reference, enable and codes
Vsupply vsup 0 {vdd}
Iref vsup iref {iref_ua*1u}
Ven en 0 {vdd}
Vcex0 cex0 0 {vdd}
Vcex1 cex1 0 {vdd}
Vcex2 cex2 0 0
Vtank0 tank0 0 0
Vtank1 tank1 0 0

* outputs and the tank's centre tap at the supply
Vout_p vsup outp 0
Vout_n vsup outn 0
Vtcm vsup tcm 0

* sources to scm at DC, to ground at AC
Vls_p srcp scm 0
Vls_n srcn scm 0
Cgnd_p srcp 0 1
Cgnd_n srcn 0 1

* differential drive
Vdrive inp inn dc 0 ac 1

Xlna inp inn srcp srcn scm outp outn tcm iref cex0 cex1 cex2 tank0 tank1 en vsup 0 0 lna_macro

.control
set num_threads=1
save vdrive#branch vls_p#branch vls_n#branch inp
op
echo "vgate_v = $&v(inp)"
let side_ma = i(vls_p) * 1e3
echo "side_ma = $&side_ma"

* Admittance into inp against inn, in fF
ac lin 1 2.44g 2.44g
let cdiff = 1e15 * imag(-i(vdrive)) / (2 * pi * 2.44e9)
echo "cdiff_ff = $&cdiff"
.endc
.end
