* poplna input core
.subckt lna_core inp inn srcp srcn scm outp outn vcas vss

* input pair
* Each side is 48 um in 24 fingers of 2 um, drawn as four units of six fingers in a
* common-centroid array (ABBA over BAAB), so each unit is its own instance here.
* 1.5 mA at gm near 12.5 mS, Cgs near 39 fF, so P = Cgs/Ct near 0.19; 2 um fingers
* contacted at both ends keep the gate resistance under 5 ohm.
XM1A xp inp srcp vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM1B xp inp srcp vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM1C xp inp srcp vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM1D xp inp srcp vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM2A xn inn srcn vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM2B xn inn srcn vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM2C xn inn srcn vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM2D xn inn srcn vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* cascodes
* Same width as the input pair, so gm3 holds the Miller factor near 1.9. LVT devices take
* about 0.1 V less Vgs, which the stack needs at 85 C and 1.62 V: M1 and the vcas source both
* keep their margins over mismatch.
XM3 outp vcas xp vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XM4 outn vcas xn vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* common-mode source resistor
* Four res_high_po units in parallel give about 25 ohm. The replica's source resistor is
* made of the same unit in series, so the two ratios stay exact over process and temperature.
* The unit is 0.51 um long, the shortest that Magic's rules pass, which is 0.6% more
* resistance than 0.5 um. The replica's units must have the same length.
XRCM1 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRCM2 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRCM3 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRCM4 scm vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_core
