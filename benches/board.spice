* poplna board model
* The decks connect their 50 ohm sources (or ports) to src_p and src_n, the supply source to
* vsup and the reference source from vref to iref_src, because {vdd} and {iref_scale} must stand in the deck.

* L_G from the sizing (python3 -m lna.sizing)
* rgate is the 5 ohm bound on the input device's gate resistance, above the 3.8 ohm that
* the sizing estimates for 24 fingers of 2 um with two poly contacts at each end.
.param lg=13.3n rgate=5

* DC block, L_G with Q of 30, receiver pad
Cblk_p src_p lg_p 10p
Cblk_n src_n lg_n 10p
XLg_p lg_p gate_p ind_q l={lg} q=30
XLg_n lg_n gate_n ind_q l={lg} q=30
Cpad_p gate_p vss 60f
Cpad_n gate_n vss 60f

* gate resistance estimate, in series at the pin so that its noise is counted
Rg_p gate_p inp {rgate}
Rg_n gate_n inn {rgate}

* bond wires, 1 nH and 0.1 ohm each
* vdd and vss have three bonds each, neighbours coupled by 0.4 and the outer two by 0.16,
* which moves the resonance of the supply island against its bonds above 10 GHz. vss_rf has
* one bond of its own, which carries the core's common-mode current and the substrate current
* of the core and the C_ex banks apart from the return of the pad, the mixer, the bias block
* and the tank bank.
Lbond_vdd1 vsup bvdd1 1n
Rbond_vdd1 bvdd1 vdd 0.1
Lbond_vdd2 vsup bvdd2 1n
Rbond_vdd2 bvdd2 vdd 0.1
Lbond_vdd3 vsup bvdd3 1n
Rbond_vdd3 bvdd3 vdd 0.1
Kbond_vdd12 Lbond_vdd1 Lbond_vdd2 0.4
Kbond_vdd23 Lbond_vdd2 Lbond_vdd3 0.4
Kbond_vdd13 Lbond_vdd1 Lbond_vdd3 0.16
Lbond_vss1 0 bvss1 1n
Rbond_vss1 bvss1 vss 0.1
Lbond_vss2 0 bvss2 1n
Rbond_vss2 bvss2 vss 0.1
Lbond_vss3 0 bvss3 1n
Rbond_vss3 bvss3 vss 0.1
Kbond_vss12 Lbond_vss1 Lbond_vss2 0.4
Kbond_vss23 Lbond_vss2 Lbond_vss3 0.4
Kbond_vss13 Lbond_vss1 Lbond_vss3 0.16
Lbond_vss_rf 0 bvss_rf 1n
Rbond_vss_rf bvss_rf vss_rf 0.1

* reference current source impedance, and a probe of the current into the pin
Rref iref_src vss 1meg
Cref iref_src vss 1p
Viref_pin iref_src iref 0

* code pins through 1 kohm
Rcex0 cex0_drv cex0 1k
Rcex1 cex1_drv cex1 1k
Rcex2 cex2_drv cex2 1k
Rtank0 tank0_drv tank0 1k
Rtank1 tank1_drv tank1 1k

* enable pin through 1 kohm, high from the supply
* en_on = 0 holds the IP off. The power-down deck moves en_fall and en_rise into its run;
* left at 1 s and 2 s they lie beyond every other run. en falls in 10 ns and rises over en_edge.
.param en_on=1 en_fall=1 en_rise=2 en_edge=10n
Ren en_drv en 1k
Ven en_drv vss pwl(0 {vdd*en_on} {en_fall} {vdd*en_on} {en_fall+10n} 0 {en_rise} 0 {en_rise+en_edge} {vdd*en_on})

* code drivers
* A code of -1 asks benches/trim_search.inc to search for it. A held code from signoff's --at
* overrides these defaults, because ngspice keeps the last .param of a name. A deck that runs
* no search drives C_ex code 4 and tank code 2 in their place.
.param cex_code=-1 tank_code=-1
.param cex_drive={cex_code < 0 ? 4 : cex_code}
.param tank_drive={tank_code < 0 ? 2 : tank_code}
.param cex_b0={cex_drive-2*floor(cex_drive/2)}
.param cex_b1={floor(cex_drive/2)-2*floor(cex_drive/4)}
.param cex_b2={floor(cex_drive/4)-2*floor(cex_drive/8)}
.param tank_b0={tank_drive-2*floor(tank_drive/2)}
.param tank_b1={floor(tank_drive/2)-2*floor(tank_drive/4)}
Vcex0 cex0_drv vss {vdd*cex_b0}
Vcex1 cex1_drv vss {vdd*cex_b1}
Vcex2 cex2_drv vss {vdd*cex_b2}
Vtank0 tank0_drv vss {vdd*tank_b0}
Vtank1 tank1_drv vss {vdd*tank_b1}
