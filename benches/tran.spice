* poplna transient bench: whole amplifier with a 2.44 GHz tone
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply, reference and differential drive
* 2.5 mV peak per side is -46 dBm available, well below compression.
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref {iref_scale*120u}
Vdrv_p drv_p 0 dc 0 ac 0.5 sin(0 2.5m 2.44g)
Vdrv_n drv_n 0 dc 0 ac 0.5 180 sin(0 -2.5m 2.44g)
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xlna inp inn outp outn iref cex0 cex1 cex2 tank0 tank1 vdd vss lna
Xmixer outp outn vss mixer_load

.include benches/trim_search.inc

.control
set num_threads=1

* 25 ns from the operating point; the post script reads the last 20 ns
tran 2p 25n 0 2p
let vin_p = v(src_p)
let vin_n = v(src_n)
let vout_p = v(outp)
let vout_n = v(outn)
let supply_w = -v(vsup) * i(vsupply)
let reference_w = -v(vref) * i(vrefsup)
set wr_singlescale
set wr_vecnames
wrdata tran_wave.txt vin_p vin_n vout_p vout_n supply_w reference_w
.endc
.end
