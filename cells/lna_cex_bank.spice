* poplna C_ex bank, one side
.subckt lna_cex_bank g s b0 b1 b2 vss

* fixed part
* About 17 fF, sized after extraction so that tt trims to code 3; bottom plate on s.
* The drawn bank's wiring, dummies and off units bring code 0 to about 116 fF at tt.
XCF g s sky130_fd_pr__cap_mim_m3_1 W=2.8 L=2.8

* switched units
* Each unit is about 30 fF, a 19 fF step (9% of Ct) in the drawn bank once the off switch is
* in series, so the corners land on codes 2 to 5; bottom plates on the switch nodes
XC0 g sw0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
XC1A g sw1 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
XC1B g sw1 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
XC2A g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
XC2B g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
XC2C g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
XC2D g sw2 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72

* unit switches
* 17.5 um keeps the bank's Q at 32 or more with every switch on at ss_hot; drain on the
* shared inner diffusion keeps the off capacitance low
XM0 sw0 gate0 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
XM1A sw1 gate1 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
XM1B sw1 gate1 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
XM2A sw2 gate2 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
XM2B sw2 gate2 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
XM2C sw2 gate2 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
XM2D sw2 gate2 s vss sky130_fd_pr__nfet_01v8 W=17.5 L=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16

* hold resistors
* one of about 100 kohm per unit, so every bit keeps the unit's off-state loss ratio and a
* time constant under 5 ns
XR0 sw0 s vss sky130_fd_pr__res_high_po w=0.35 l=110
XR1A sw1 s vss sky130_fd_pr__res_high_po w=0.35 l=110
XR1B sw1 s vss sky130_fd_pr__res_high_po w=0.35 l=110
XR2A sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=110
XR2B sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=110
XR2C sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=110
XR2D sw2 s vss sky130_fd_pr__res_high_po w=0.35 l=110

* gate feeds
* About 20 kohm from each bit's pin, so the switch gates follow the channel at RF. With the
* gates on the code lines, the on switches' channel capacitance loaded s, and with Ls the
* input resistance went negative near 9 GHz at ff_cold. One hold-resistor segment each.
XRG0 b0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=18.333
XRG1 b1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=18.333
XRG2 b2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=18.333

.ends lna_cex_bank
