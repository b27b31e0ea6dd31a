* poplna input core
.subckt lna_core inp inn srcp srcn scm outp outn vcas vss

* input pair
* 1.5 mA at gm 12.6 mS, Cgs 40 fF so P = Cgs/Ct near 0.19; 2 um fingers keep the gate resistance near 5 ohm
XM1 xp inp srcp vss sky130_fd_pr__nfet_01v8 W=50 L=0.15 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54
XM2 xn inn srcn vss sky130_fd_pr__nfet_01v8 W=50 L=0.15 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54

* cascodes
* same size as the input pair, so gm3 of 14 mS holds the Miller factor near 1.9; at vcas 1.3 V M1 sits 0.18 V over Vdsat
XM3 outp vcas xp vss sky130_fd_pr__nfet_01v8 W=50 L=0.15 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54
XM4 outn vcas xn vss sky130_fd_pr__nfet_01v8 W=50 L=0.15 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54

* common-mode source resistor
* four 101 ohm res_high_po in parallel give 25 ohm, of the same type as the replica's source resistor so that the two track
XRCM1 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XRCM2 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XRCM3 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
XRCM4 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5

.ends lna_core
