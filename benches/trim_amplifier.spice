* poplna trim sweep on the transistors
* Run by python3 -m lna.trim after the corner's header, the netlist of the blocks and the
* amplifier's own files. The code search finds the best codes, then S11 is swept at every
* C_ex code, and gain and noise are taken at the best codes.

* supply, reference and differential drive
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}
Vdrv_p drv_p 0 dc 0 ac 0.5
Vdrv_n drv_n 0 dc 0 ac 0.5 180
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

* induced gate noise estimate, as in the noise bench
.param gig=3.49m
Rig_p nig_p 0 1
Rig_n nig_n 0 1
Gig_p inp srcp nig_p 0 {gig}
Gig_n inn srcn nig_n 0 {gig}

* simulation temperature, for referring the source noise to 290 K
Btemp temp_c 0 V={temper}
Rtemp temp_c 0 1k

.include trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* S11 at every C_ex code, tank at its best code
foreach code 0 1 2 3 4 5 6 7
  alterparam cex_code = $code
  reset
  ac lin 241 1.9g 3.1g
  let vin_p = v(src_p)
  let vin_n = v(src_n)
  let iin_p = -i(vdrv_p)
  let iin_n = -i(vdrv_n)
  wrdata trim_s11_code$code vin_p vin_n iin_p iin_n
end

* band and gain at the best codes
setplot const
alterparam cex_code = $&trim_cex
reset
ac lin 81 2.40g 2.48g
let vin_p = v(src_p)
let vin_n = v(src_n)
let iin_p = -i(vdrv_p)
let iin_n = -i(vdrv_n)
let vout_p = v(outp)
let vout_n = v(outn)
wrdata sp_band.txt vin_p vin_n iin_p iin_n vout_p vout_n

* spot noise at the best codes
op
let sim_temp_c = v(temp_c)
set sim_temp = "$&sim_temp_c"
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
wrdata noise_spot.txt total source_p source_n ig_p ig_n temp_c
.endc
