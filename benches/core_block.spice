* poplna input core alone: gm and gate capacitance of each input device
* Each side is biased at its share of the reference current and driven alone at its gate,
* with its source held at AC ground through an ammeter and its cascode in place. The real
* part of the source current at 10 MHz gives gm. The gate current at 2.44 GHz gives the
* capacitance that the input network sees: Cgs, Cgd with its Miller factor and the gate
* wiring. The source current is no measure of Cgs, because the drain-source wiring carries
* the swing of xp into it.

.param side_ma = {1.5*iref_scale}
.param source_v = 0.075
.param cascode_shift_v = 0.42

* supply and drains
Vsupply vsup 0 {vdd}
Vout_p vsup outp 0
Vout_n vsup outn 0

* source bias and AC ground
* An ideal current source sets each side's current. The 1 F capacitor grounds the source
* for AC only, through the ammeter that reads the source current.
Isrc_p srcp 0 {side_ma*1m}
Isrc_n srcn 0 {side_ma*1m}
Cgnd_p srcp acgnd_p 1
Cgnd_n srcn acgnd_n 1
Vsrc_p acgnd_p 0 0
Vsrc_n acgnd_n 0 0

* gate bias loops
* Each gate settles where its source sits at source_v, the DC drop of R_cm in the amplifier.
* The sources are AC grounded, so the loops add nothing at AC.
Vtarget target 0 {source_v}
Eloop_p bias_p 0 target srcp 1000
Eloop_n bias_n 0 target srcn 1000

* gate drive, one side at a time
Vdrive_p inp bias_p dc 0 ac 1
Vdrive_n inn bias_n dc 0 ac 0

* cascode gate
* The bias block holds vcas about 0.42 V above the input gates (3.35 kohm at 125 uA).
Ecas vcas shift bias_p 0 1
Vshift shift 0 {cascode_shift_v}

Xcore inp inn srcp srcn scm outp outn vcas 0 lna_core

.control
set num_threads=1
save vsrc_p#branch vsrc_n#branch vdrive_p#branch vdrive_n#branch bias_p vcas
op
echo "vgate_v = $&v(bias_p)"
echo "vcas_v = $&v(vcas)"

* Drive the p side, then the n side, in mS and fF
ac lin 1 10meg 10meg
let value = real(i(vsrc_p))*1e3
set gm_p = "$&value"
ac lin 1 2.44g 2.44g
let value = -imag(i(vdrive_p))/(2*pi*2.44e9)*1e15
set cgate_p = "$&value"
alter vdrive_p acmag = 0
alter vdrive_n acmag = 1
ac lin 1 10meg 10meg
let value = real(i(vsrc_n))*1e3
set gm_n = "$&value"
ac lin 1 2.44g 2.44g
let value = -imag(i(vdrive_n))/(2*pi*2.44e9)*1e15
set cgate_n = "$&value"

echo "gm_p_ms = $gm_p"
echo "gm_n_ms = $gm_n"
echo "cgate_p_ff = $cgate_p"
echo "cgate_n_ff = $cgate_n"
.endc
.end
