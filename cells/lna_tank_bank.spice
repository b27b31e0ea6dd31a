* poplna output tank bank
.subckt lna_tank_bank outp outn tcm t0 t1 vdd vss

* fixed tank capacitance, 0.77 pF across the outputs; tt trims to code 2
XCfix outp outn sky130_fd_pr__cap_mim_m3_1 W=19.47 L=19.47

* unit 1: MIM, switch, MIM, 120 fF across the outputs when on
* 120 fF steps span the MIM spread of the cap corners in three codes
XCa1 outp a1 sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XCb1 b1 outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
* 80 um keeps the on resistance low enough for a Q above 30 against 120 fF
XMs1 a1 t0 b1 vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
* hold resistors go to the complement of the bit, so an off switch sits at vdd
XRha1 a1 t0b vss sky130_fd_pr__res_high_po W=0.35 L=20
XRhb1 b1 t0b vss sky130_fd_pr__res_high_po W=0.35 L=20

* unit 2: two copies of unit 1
XCa2a outp a2a sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XCb2a b2a outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XMs2a a2a t1 b2a vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
XRha2a a2a t1b vss sky130_fd_pr__res_high_po W=0.35 L=20
XRhb2a b2a t1b vss sky130_fd_pr__res_high_po W=0.35 L=20
XCa2b outp a2b sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XCb2b b2b outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XMs2b a2b t1 b2b vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
XRha2b a2b t1b vss sky130_fd_pr__res_high_po W=0.35 L=20
XRhb2b b2b t1b vss sky130_fd_pr__res_high_po W=0.35 L=20

* bit inverters for the hold levels
XMp0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* R_tcm, about 30 ohm: damps the common-mode tank resonance, 90 mV drop at 3 mA
XRtcm vdd tcm sky130_fd_pr__res_generic_po W=5 L=3.1
.ends lna_tank_bank
