* poplna small-signal bench: S11 and gain after trim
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

.include benches/trim_search.inc

.control
set num_threads=1

* band sweep at the trimmed codes
ac lin 81 2.40g 2.48g
let vin_p = v(src_p)
let vin_n = v(src_n)
let iin_p = -i(vdrv_p)
let iin_n = -i(vdrv_n)
let vout_p = v(outp)
let vout_n = v(outn)
let vopen_p = v(drv_p)
let vopen_n = v(drv_n)
set wr_singlescale
set wr_vecnames
wrdata sp_band.txt vin_p vin_n iin_p iin_n vout_p vout_n vopen_p vopen_n
.endc
.end
