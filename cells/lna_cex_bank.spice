* poplna C_ex bank, one side
.subckt lna_cex_bank g s b0 b1 b2 vss

* fixed part
* 91 fF, so with the seven off units the bank reads 128 fF at code 0; bottom plate on s
XCF g s sky130_fd_pr__cap_mim_m3_1 W=6.6 L=6.6

* switched units
* each unit is 20.7 fF, a 15.4 fF step (7.1% of Ct) once the off switch is in series; bottom plates on the switch nodes
XC0 g sw0 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
XC1A g sw1 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
XC1B g sw1 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
XC2A g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
XC2B g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
XC2C g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
XC2D g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07

* unit switches
* 9 um keeps the bank's Q at 31 or more over all codes; drain on the shared inner diffusion keeps the off capacitance low
XM0 sw0 b0 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM1A sw1 b1 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM1B sw1 b1 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM2A sw2 b2 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM2B sw2 b2 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM2C sw2 b2 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM2D sw2 b2 s vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* hold resistors
* one 76 kohm per unit, so every bit keeps the unit's off-state loss ratio and a time constant under 3 ns
XR0 sw0 s vss sky130_fd_pr__res_high_po w=0.35 l=75
XR1A sw1 s vss sky130_fd_pr__res_high_po w=0.35 l=75
XR1B sw1 s vss sky130_fd_pr__res_high_po w=0.35 l=75
XR2A sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=75
XR2B sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=75
XR2C sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=75
XR2D sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=75

.ends lna_cex_bank
