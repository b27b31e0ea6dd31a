* poplna output tank bank
.subckt lna_tank_bank outp outn tcm t0 t1 en vdd vss

* fixed tank capacitance, about 0.70 pF across the outputs
* Sized after extraction so that tt trims to code 2. The drawn bank's plate fringes and
* wiring bring code 0 to about 835 fF at tt. Two halves of opposite orientation, so each
* output carries one top and one bottom plate.
XCfixp outp outn sky130_fd_pr__cap_mim_m3_1 W=13.0 L=13.0
XCfixn outn outp sky130_fd_pr__cap_mim_m3_1 W=13.0 L=13.0

* unit 1: MIM, switch, MIM, 120 fF across the outputs when on
* Top plates on the outputs, bottom plates on the switch nodes, as in the mirrored layout.
* An off unit still adds about 30 fF once drawn, so the extracted step is about 92 fF and
* the corners span about 2.8 codes.
XCa1 outp a1 sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XCb1 outn b1 sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
* 80 um keeps the on resistance low enough for a Q above 30 against 120 fF
XMs1 a1 t0 b1 vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XRha1 a1 h0 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRhb1 b1 h0 vss sky130_fd_pr__res_high_po W=0.35 L=20

* unit 2: two copies of unit 1
XCa2a outp a2a sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XCb2a outn b2a sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XMs2a a2a t1 b2a vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XRha2a a2a h1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRhb2a b2a h1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XCa2b outp a2b sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XCb2b outn b2b sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8
XMs2b a2b t1 b2b vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XRha2b a2b h1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRhb2b b2b h1 vss sky130_fd_pr__res_high_po W=0.35 L=20

* enable inverter
* minimum sizes, because enb drives only gates
XMpe enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMne enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0 gate, a NOR of t0 and enb
* With en low t0b sits at vss, so the divider draws no current and no node floats.
* series pfet six times the bit pfet, so that with en high it drops about 25 mV at the
* divider's 45 uA and h0 stays within 2% of its level behind a plain inverter
XMpg0 p0 enb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* bit pfet unchanged, as it sets the divider's drive
XMp0 t0b t0 p0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-downs at minimum width, because they only hold a static level
XMn0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMng0 t0b enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1 gate, sized as bit 0
XMpg1 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMp1 t1b t1 p1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMng1 t1b enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold levels
* Each bit gate feeds a halving divider, so an off switch has its nodes near vdd/2: the
* output swing then leaves every pair of its terminals inside the supply, with the gate
* still 0.5 V or more below its nodes. An on switch has its nodes at vss. About 40 kohm
* takes 45 uA per off bit; 1 pF holds the level against the swing coupled through the
* switch nodes.
XRd0t t0b h0 vss sky130_fd_pr__res_high_po W=0.35 L=19.5
XRd0b h0 vss vss sky130_fd_pr__res_high_po W=0.35 L=19.5
XCh0 h0 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRd1t t1b h1 vss sky130_fd_pr__res_high_po W=0.35 L=19.5
XRd1b h1 vss vss sky130_fd_pr__res_high_po W=0.35 L=19.5
XCh1 h1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* R_tcm, about 100 ohm in the common-mode path only
* It damps the common-mode tank and drops 0.3 V at 3 mA, so the outputs sit about 0.3 V
* below vdd and their peak at -22 dBm stays inside the rails.
XRtcm vdd tcm sky130_fd_pr__res_generic_po W=5 L=10.3
.ends lna_tank_bank
