* poplna bias: replica mirror and cascode gate
.subckt lna_bias iref gp gn vcas vdd vss

* replica of one side at 1/12.5 of its width, fed by iref (nominal 120 uA for 1.5 mA per side)
* 2 fingers of 2 um keep the finger geometry of the 25-finger input device
XMrep iref vcas nrep vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
* gate tied to the cascode drain, so the pair works as a cascoded diode
XMrin nrep iref nsrc vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
* 632 ohm is 2 x 12.5 x R_cm, so the replica copies the 76 mV that 3 mA drops on R_cm;
* res_high_po of the width of R_cm, so that the two track over corners
XRrep nsrc vss vss sky130_fd_pr__res_high_po W=5.73 L=9.86

* replica gate filter
XCgate iref vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* gate feeds, 100 kohm each: series-equivalent noise well under 2 ohm at the gate
XRgp iref gp vss sky130_fd_pr__res_high_po W=0.35 L=100
XRgn iref gn vss sky130_fd_pr__res_high_po W=0.35 L=100

* cascode gate at about 0.8 vdd (1.3 V at 1.62 V), 20 uA divider
XRtop vdd vcas vss sky130_fd_pr__res_high_po W=0.35 L=17.3
XRbot vcas vss vss sky130_fd_pr__res_high_po W=0.35 L=71.3
XCcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35
XCcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* supply decoupling, 20 pF damped by about 10 ohm, sqrt(L/C) of the 2 nH bond-wire loop
* 2.4 ohm left the common-mode loop resonant near 0.9 GHz (mu_cm 0.79 at tt).
XRdamp vdd ndec sky130_fd_pr__res_generic_po W=10 L=2
XCdec1 ndec vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCdec2 ndec vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCdec3 ndec vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCdec4 ndec vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends lna_bias
