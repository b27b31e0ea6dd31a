* poplna stress bench: terminal voltages of every MOS at -22 dBm
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply, reference and differential drive
* 35.5 mV peak per side from 50 ohm is -22 dBm available into the 100 ohm port.
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}
Vdrv_p drv_p 0 dc 0 ac 0.5 sin(0 35.5m 2.44g)
Vdrv_n drv_n 0 dc 0 ac 0.5 180 sin(0 -35.5m 2.44g)
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

.include benches/sensor.inc
.include benches/trim_search.inc

* at the trimmed codes
.control
set num_threads=1
save all @m.xsense_m3p.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsense_m3n.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 2p 15n 0 2p

* least cascode Vds - Vdsat at the output peak
let cascode_p = vecmin(v(xsense_m3p.ds) - @m.xsense_m3p.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cascode_n = vecmin(v(xsense_m3n.ds) - @m.xsense_m3n.xmsense.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cascode_margin = cascode_p
if cascode_n < cascode_margin
  let cascode_margin = cascode_n
end
echo "cascode_margin_v = $&cascode_margin"
.endc
.include benches/stress_pairs.inc
.control
set stress_trimmed = "$&stress_over"
echo "overstress_trimmed_v = $stress_trimmed"
.endc

* at tank code 0, where every tank switch is off
.control
alterparam tank_code = 0
reset
tran 2p 15n 0 2p
.endc
.include benches/stress_pairs.inc
.control
set stress_code0 = "$&stress_over"
echo "overstress_tank0_v = $stress_code0"

* worst of the two
let stress_result = $stress_trimmed
if $stress_code0 > stress_result
  let stress_result = $stress_code0
end
echo "overstress_v = $&stress_result"
.endc
.end
