* poplna transient bench: whole amplifier with a 2.44 GHz tone
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply, reference and differential drive
* 2.5 mV peak per side is -46 dBm available, well below compression.
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}
Vdrv_p drv_p 0 dc 0 ac 0.5 sin(0 2.5m 2.44g)
Vdrv_n drv_n 0 dc 0 ac 0.5 180 sin(0 -2.5m 2.44g)
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

.include benches/sensor.inc
.include benches/trim_search.inc

.control
set num_threads=1

* 25 ns from the operating point; the post script reads the last 20 ns
save all @m.xsense_m1p.xmsense.msky130_fd_pr__nfet_01v8[vdsat] @m.xsense_m1n.xmsense.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsense_m3p.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsense_m3n.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsense_vcas_source.xmsense.msky130_fd_pr__pfet_01v8[vdsat]
tran 2p 25n 0 2p
let vin_p = v(src_p)
let vin_n = v(src_n)
let vout_p = v(outp)
let vout_n = v(outn)
let supply_w = -v(vsup) * i(vsupply)
let reference_w = -v(vref) * i(vrefsup)
let iref_pin_a = i(viref_pin)
let iref_pin_v = v(iref)
let vdd_pin_v = v(vdd)
let core_p_a = i(l.xls_p.l1)
let core_n_a = i(l.xls_n.l1)
let margin_m1p = v(xsense_m1p.ds) - @m.xsense_m1p.xmsense.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m1n = v(xsense_m1n.ds) - @m.xsense_m1n.xmsense.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m3p = v(xsense_m3p.ds) - @m.xsense_m3p.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m3n = v(xsense_m3n.ds) - @m.xsense_m3n.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_vcas_source = abs(v(xsense_vcas_source.ds)) - abs(@m.xsense_vcas_source.xmsense.msky130_fd_pr__pfet_01v8[vdsat])
set wr_singlescale
set wr_vecnames
wrdata tran_wave.txt vin_p vin_n vout_p vout_n supply_w reference_w iref_pin_a iref_pin_v vdd_pin_v core_p_a core_n_a margin_m1p margin_m1n margin_m3p margin_m3n margin_vcas_source
.endc
.end
