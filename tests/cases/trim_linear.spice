* poplna trim search on the linear stand-ins
* The test places the corner's header before this deck and any held code again after it, as
* signoff does. After the search the deck prints the codes that its pins drive.
.include model_linear_cells.spice
.include ../../cells/ind_q.spice
.include ../../cells/lna_macro.spice
.include ../../cells/lna.spice
.include ../../benches/board.spice

* supply, reference and differential drive
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}
Vdrv_p drv_p 0 dc 0 ac 0.5
Vdrv_n drv_n 0 dc 0 ac 0.5 180
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

* routes, as the model tests place them
Croute_gate_p inp vss 5f
Croute_gate_n inn vss 5f
Croute_source_p srcp vss 5f
Croute_source_n srcn vss 5f
Croute_out_p outp vss 10f
Croute_out_n outn vss 10f

.include ../../benches/trim_search.inc

.control
set num_threads=1

* codes on the pins
op
let driven_cex = (v(cex0_drv, vss) + 2*v(cex1_drv, vss) + 4*v(cex2_drv, vss)) / v(vsup)
let driven_tank = (v(tank0_drv, vss) + 2*v(tank1_drv, vss)) / v(vsup)
echo "driven_cex_code = $&driven_cex"
echo "driven_tank_code = $&driven_tank"
.endc
