* poplna noise bench: noise figure at 2.44 GHz after trim
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply, reference and differential drive
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}
Vdrv_p drv_p 0 dc 0 ac 0.5
Vdrv_n drv_n 0 dc 0 ac 0.5 180
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

* induced gate noise estimate, one per input device
* The kit's cards have tnoimod = 1 and leave it out. A 1 ohm resistor's noise drives a
* transconductance across gate and source, with G^2 R = delta w0^2 Cgs^2/(5 gm) at delta = 2.
* G is held at every corner at 3.49 mS, above the 3.38 mS that python3 -m lna.sizing gives at
* the typical operating point, and the noise is taken as uncorrelated with the drain noise.
.param gig=3.49m
Rig_p nig_p 0 1
Rig_n nig_n 0 1
Gig_p inp srcp nig_p 0 {gig}
Gig_n inn srcn nig_n 0 {gig}

* simulation temperature, for referring the source noise to 290 K
Btemp temp_c 0 V={temper}
Rtemp temp_c 0 1k

.include benches/trim_search.inc

.control
set num_threads=1

op
let sim_temp_c = v(temp_c)
set sim_temp = "$&sim_temp_c"

* spot noise with each device's share
noise v(outp, outn) vdrv_p lin 1 2.44g 2.44g 1

* every device's term, because .noise leaves a term that is not finite out of its total
set filetype=ascii
write noise_terms.raw

let total = onoise_spectrum
let source_p = onoise_rsrc_p
let source_n = onoise_rsrc_n
let ig_p = onoise_rig_p
let ig_n = onoise_rig_n
let temp_c = $sim_temp
let rgate_value = @rg_p[resistance]
set wr_singlescale
set wr_vecnames
wrdata noise_spot.txt total source_p source_n ig_p ig_n temp_c
echo "rgate_ohm = $&rgate_value"
.endc
.end
