* poplna top level
.subckt lna inp inn outp outn iref cex0 cex1 cex2 tank0 tank1 en vdd vss

* core, C_ex banks, bias and tank bank
Xcore inp inn srcp srcn scm outp outn vcas vss lna_core
Xcex_p inp srcp cex0 cex1 cex2 vss lna_cex_bank
Xcex_n inn srcn cex0 cex1 cex2 vss lna_cex_bank
Xbias iref inp inn vcas en vdd vss lna_bias
Xtank outp outn tcm tank0 tank1 en vdd vss lna_tank_bank

* degeneration inductors, from the sizing (make sizing)
XLs_p srcp scm ind_q l=1.6n q=10
XLs_n srcn scm ind_q l=1.6n q=10

* tank inductors
* 2 nH at Q 10 leaves about 300 ohm per side, which sets the gain near 21 dB
XLt_p outp tcm ind_q l=2n q=10
XLt_n outn tcm ind_q l=2n q=10

* wire-load estimates of the routes between blocks
* Every block is drawn, so its own wiring comes from extraction. Each route below is taken
* as about 50 um on metal3 or metal4 at 0.1 fF/um.
Cw_gate_p inp vss 5f
Cw_gate_n inn vss 5f
Cw_src_p srcp vss 5f
Cw_src_n srcn vss 5f
* routes from the core to the drawn tank bank and to the tank inductors
Cw_out_p outp vss 10f
Cw_out_n outn vss 10f
* bias to the core's cascode gates
Cw_vcas vcas vss 10f
.ends lna
