* poplna bias: replica mirror and cascode gate
.subckt lna_bias iref gp gn vcas en vdd vss

* replica of one side at 1/12 of its width (4 um against 48 um), fed by iref, 125 uA nominal
* for 1.5 mA per side
* The cascodes are nfet_01v8_lvt like the core's, so the replica's input device sees the Vds
* of M1.
* The pin is the replica's gate, about 1.0 V, so the receiver's reference keeps 0.6 V or more.
* Each finger is its own 2 um device, as in the extracted core. Written as W=4 nf=2, the
* replica left the extracted core's current 3.4% high at ff_cold.
XMrepA iref vcas nrep vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMrepB iref vcas nrep vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
* gate on the cascode drain, so the pair works as a cascoded diode
XMrinA nrep iref nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMrinB nrep iref nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33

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
* The kit's generator draws a MIM of at most 30 x 30 um, so every MIM of this block is split
* into equal units whose side keeps the total capacitance, perimeter term included. This one
* is 32 x 32 um as two units.
XCgate1 iref vss sky130_fd_pr__cap_mim_m3_1 W=22.57 L=22.57
XCgate2 iref vss sky130_fd_pr__cap_mim_m3_1 W=22.57 L=22.57

* gate feeds, 100 kohm each: series-equivalent noise well under 2 ohm at the gate
XRgp iref gp vss sky130_fd_pr__res_high_po W=0.35 L=100
XRgn iref gn vss sky130_fd_pr__res_high_po W=0.35 L=100

* copy of half the reference
* Four replica fingers, two in series on each of two legs, carry about what one finger
* carries at the replica's gate voltage, with half the mismatch of a single finger. A single
* finger spread vcas by about 25 mV (one sigma). Their source shares a second replica
* resistor with the level-shift diode below, which carries the same current.
XMcc pbias vcas ncopy vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMcin1a ncopy iref ncopy1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMcin1b ncopy1 iref nshift vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMcin2a ncopy iref ncopy2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XMcin2b ncopy2 iref nshift vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33

* vcas source from vdd
* One long PMOS on each side of the mirror. At 62.5 uA and W/L of 480 its Vdsat stays under
* 0.1 V, because the source keeps only about 0.25 V at 1.62 V and 85 C. L = 1 um holds the
* copy within about 4% of the diode side over the 0.3 to 0.6 V that their Vsd differ.
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=480 L=1 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5
XMps vraw pbias vdd vdd sky130_fd_pr__pfet_01v8 W=480 L=1 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5

* level shift to vcas
* vcas stands this drop above a replica finger's gate voltage, so M1's Vds follows its Vgs.
* The drop moves about 0.1 V between high and low resistors. With the LVT cascodes both ends
* have room at 85 C and 1.62 V: the vcas source about 0.11 V over abs(Vdsat) with high
* resistors and M1 about 0.22 V over Vdsat with low ones, 0.06 and 0.07 V above their rows.
XRshift vraw nlevel vss sky130_fd_pr__res_high_po W=0.35 L=6.9
XMlevel nlevel nlevel nshift vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33

* copy and level-shift source resistor, the replica's own at the same current
XRsh1 nshift ns1 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRsh2 ns1 ns2 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRsh3 ns2 ns3 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRsh4 ns3 ns4 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRsh5 ns4 ns5 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRsh6 ns5 nsl vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRshl1 nsl vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRshl2 nsl vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRshl3 nsl vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRshl4 nsl vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* start-up
* The copy needs vcas and vcas needs the copy, so the loop can rest at zero or, with mismatch
* between the copy's cascode and the level diode, at a few uA where the level shift's drop no
* longer outruns their Vgs difference. 4 fingers of the mirror are held against a long nfet on
* the replica's gate, which carries 24 to 36% of what they carry when biased. Below that the
* long nfet wins, nsense falls and the start-up pfet drives vraw up. Above it the level shift
* has 70 mV or more in hand, so the loop rises alone. Biased, nsense sits within 20 mV of vdd
* and the start-up pfet is off.
XMsensep nsense pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMsensen nsense iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstart vraw nsense vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nsense held at vdd while en is low, so the start-up device stays off
XMsenseoff nsense en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* With en low the mirror's gate goes to vdd, vcas to vss and the replica's gate to vss, so
* every branch is off and the gate feeds pull the input devices' gates low. The reference,
* if it stays on, is sunk to vss at 35 mV or less.
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffc vcas enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um sinks 131 uA at 35 mV or less with 1.62 V on its gate
XMoffi iref enb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cascode gate filter
* About 3 kohm into 5 pF: the branch's noise is filtered from 11 MHz up, and vcas follows
* the start-up within about 15 ns, before the reference lifts iref far.
XRcas vraw vcas vss sky130_fd_pr__res_high_po W=0.35 L=2
* two 35 x 35 um MIMs as four units
XCcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 W=24.695 L=24.695
XCcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 W=24.695 L=24.695
XCcas3 vcas vss sky130_fd_pr__cap_mim_m3_1 W=24.695 L=24.695
XCcas4 vcas vss sky130_fd_pr__cap_mim_m3_1 W=24.695 L=24.695

* supply decoupling, 20 pF damped by about 10 ohm, sqrt(L/C) of the 2 nH bond-wire loop
* 2.4 ohm left the common-mode loop resonant near 0.9 GHz (mu_cm 0.79 at tt).
XRdamp vdd ndec sky130_fd_pr__res_generic_po W=10 L=2
* four 50 x 50 um MIMs as sixteen units
XCdec1 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec2 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec3 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec4 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec5 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec6 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec7 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec8 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec9 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec10 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec11 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec12 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec13 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec14 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec15 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
XCdec16 ndec vss sky130_fd_pr__cap_mim_m3_1 W=24.905 L=24.905
.ends lna_bias
