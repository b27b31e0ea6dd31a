* poplna at the deck's top level
* The macro stays at the top level, because signoff rewrites a drawn cell's inner nets
* (xlna.xcore.xp) to its flat extraction's names only there.
Xlna inp inn srcp srcn scm outp outn tcm iref cex0 cex1 cex2 tank0 tank1 en vdd vss vss_rf
+ lna_macro

* degeneration inductors, from the sizing (make sizing)
XLs_p srcp scm ind_q l=1.6n q=10
XLs_n srcn scm ind_q l=1.6n q=10

* tank inductors
* 2 nH at Q 10 leaves about 300 ohm per side, which sets the gain near 21 dB
XLt_p outp tcm ind_q l=2n q=10
XLt_n outn tcm ind_q l=2n q=10
