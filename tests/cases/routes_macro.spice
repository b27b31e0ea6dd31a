* poplna route capacitance case: a flat macro and its leaves
* The flat macro holds every leaf capacitor under the macro's net names plus these routes:
* inp 20 fF, inn 22 fF, srcp 4 fF, srcn 6 fF, outp 10 fF and outn 8 fF. The leaves' own
* capacitance is 10.75 fF at inp, 11.75 fF at inn, 8 fF at each source and 15 fF at each
* output. Values are written in the forms that Magic and signoff use, in either case.

* input core
.subckt lna_core inp inn srcp srcn scm outp outn vcas vss
X0 xp inp srcp vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 xn inn srcn vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
Cw0 inp vss 5f
Cw1 inp srcp 2e-15
Cw2 inn vss 6.0F
Cw3 inn srcn 0.002p
Cw4 srcp vss 1f
Cw5 srcn vss 1e-15
Cw6 outp xp 3f
Cw7 outn xn 3f
Cw8 vcas vss 4f
.ends lna_core

* C_ex bank, one side
.subckt lna_cex_bank g s b0 b1 b2 vss
X0 g sw0 sky130_fd_pr__cap_mim_m3_1 l=3.72 w=3.72
Cw0 g s 1f
Cw1 g vss 2f
Cw2 s vss 4f
Cw3 sw0 vss 7f
.ends lna_cex_bank

* bias
.subckt lna_bias iref gp gn vcas en vdd vss
Cw0 gp vss 0.5f
Cw1 gn vss 500e-18
Cw2 gp gn 0.25f
Cw3 iref vss 9f
.ends lna_bias

* tank bank
.subckt lna_tank_bank outp outn tcm t0 t1 en vdd vss
Cw0 outp vss 10f
Cw1 outn vss 10f
Cw2 outp outn 2f
.ends lna_tank_bank

* flat macro
.subckt lna_macro inp inn srcp srcn scm outp outn tcm iref cex0 cex1 cex2 tank0 tank1 en vdd vss
+ vss_rf
X0 xcore_xp inp srcp vss_rf sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33
+ ps=2.33 w=2 l=0.15
X1 xcore_xn inn srcn vss_rf sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 inp xcex_p_sw0 sky130_fd_pr__cap_mim_m3_1 l=3.72 w=3.72
X3 inn xcex_n_sw0 sky130_fd_pr__cap_mim_m3_1 l=3.72 w=3.72
* core
C0 inp vss_rf 5e-15
C1 inp srcp 2e-15
C2 inn vss_rf 6e-15
C3 inn srcn 2e-15
C4 srcp vss_rf 1e-15
C5 srcn vss_rf 1e-15
C6 outp xcore_xp 3e-15
C7 outn xcore_xn 3e-15
C8 vcas vss_rf 4e-15
* banks
C9 inp srcp 1e-15
C10 inp vss_rf 2e-15
C11 srcp vss_rf 4e-15
C12 xcex_p_sw0 vss_rf 7e-15
C13 inn srcn 1e-15
C14 inn vss_rf 2e-15
C15 srcn vss_rf 4e-15
C16 xcex_n_sw0 vss_rf 7e-15
* bias and tank bank
C17 inp vss 0.5e-15
C18 inn vss 0.5e-15
C19 inp inn 0.25e-15
C20 iref vss 9e-15
C21 outp vss 10e-15
C22 outn vss 10e-15
C23 outp outn 2e-15
* routes
C24 inp vss 19e-15
C25 inn vss 21e-15
C26 inp inn 1e-15
C27 srcp vss_rf 4e-15
C28 srcn vss_rf 6e-15
C29 outp vss 10e-15 $ output route
C30 outn vss 8e-15
C31 vcas vss 10e-15
.ends lna_macro

* a later schematic of the bank, which ngspice and the reader ignore
.subckt lna_cex_bank g s b0 b1 b2 vss
C0 g vss 100f
.ends lna_cex_bank
