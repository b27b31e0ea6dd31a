* poplna bias: replica mirror and cascode gate
.subckt lna_bias iref gp gn vcas vdd vss

* cascode level shift
* iref enters through this resistor, so the pin and vcas sit about 0.42 V above the replica
* gate. M1's Vds then follows its Vgs, and keeps 0.15 V over Vdsat even with slow devices
* and low resistors at 85 C and 1.62 V. The replica's cascode keeps its own Vgs less this
* drop, 0.35 V or more over Vdsat at every corner.
XRshift iref grep vss sky130_fd_pr__res_high_po W=0.35 L=2.4

* replica of one side at 1/12 of its width (4 um against 48 um), fed by iref, 125 uA nominal
* for 1.5 mA per side
* Each finger is its own 2 um device, as in the extracted core. Written as W=4 nf=2, the
* replica left the extracted core's current 3.4% high at ff_cold.
XMrepA grep vcas nrep vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMrepB grep vcas nrep vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
* gate on the cascode drain, so the pair works as a cascoded diode
XMrinA nrep grep nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMrinB nrep grep nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33

* replica source resistor
* Six units of R_cm's res_high_po in series are 24 R_cm, the DC drop of R_cm at 1/12 of
* the core's two-side current. Four more in parallel (25 ohm) copy the 3.7 mV that Ls's
* 2.45 ohm loss drops at 1.5 mA to within 0.6 mV.
XRrep1 nsrc nr1 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRrep2 nr1 nr2 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRrep3 nr2 nr3 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRrep4 nr3 nr4 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRrep5 nr4 nr5 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRrep6 nr5 nls vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRls1 nls vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRls2 nls vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRls3 nls vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRls4 nls vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* replica gate filter
XCgate grep vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* gate feeds, 100 kohm each: series-equivalent noise well under 2 ohm at the gate
XRgp grep gp vss sky130_fd_pr__res_high_po W=0.35 L=100
XRgn grep gn vss sky130_fd_pr__res_high_po W=0.35 L=100

* cascode gate, the pin's level through an RC filter
XRcas iref vcas vss sky130_fd_pr__res_high_po W=0.35 L=20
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
