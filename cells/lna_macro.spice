* poplna macro
.subckt lna_macro inp inn srcp srcn scm outp outn tcm iref cex0 cex1 cex2 tank0 tank1 en vdd vss
+ vss_rf

* input core and C_ex banks on the RF ground
* R_cm and the source nodes' substrate capacitance return through vss_rf alone, inside the
* substrate cut, so the core's common-mode current never crosses the bond that the input
* pad and the mixer share.
Xcore inp inn srcp srcn scm outp outn vcas vss_rf lna_core
Xcex_p inp srcp cex0 cex1 cex2 vss_rf lna_cex_bank
Xcex_n inn srcn cex0 cex1 cex2 vss_rf lna_cex_bank

* bias and tank bank
Xbias iref inp inn vcas en vdd vss lna_bias
Xtank outp outn tcm tank0 tank1 en vdd vss lna_tank_bank
.ends lna_macro
