* mixer input pair as the LNA load
* The pair has its own supply source, so its power is not counted as the amplifier's.
.subckt mixer_load inp inn vss
Vmixer vddm vss {vdd}

* coupling capacitors, about 1 pF
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* gate bias near 1.0 V through 20 kohm
XRbtop vddm vbg vss sky130_fd_pr__res_high_po W=0.35 L=15
XRbbot vbg vss vss sky130_fd_pr__res_high_po W=0.35 L=19
XRgp vbg gp vss sky130_fd_pr__res_high_po W=0.35 L=20
XRgn vbg gn vss sky130_fd_pr__res_high_po W=0.35 L=20

* transconductance pair, 20 um each
XM1 dp gp tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM2 dn gn tail vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* tail mirror, about 0.5 mA
XRref vddm nb vss sky130_fd_pr__res_high_po W=0.35 L=10
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* switching quad stands as its load resistance
XRlp vddm dp vss sky130_fd_pr__res_high_po W=0.35 L=1
XRln vddm dn vss sky130_fd_pr__res_high_po W=0.35 L=1
.ends mixer_load
