* headroom sensors
* One finger of the core's devices, outside the IP, with its gate, drain and body copied from
* a core device's nets relative to its source. Extraction renumbers the core's own devices,
* so their operating point cannot be probed by name.
.subckt sensor g d s b
Egs gs 0 g s 1
Eds ds 0 d s 1
Ebs bs 0 b s 1
XMsense ds gs 0 bs sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sensor
* the cascodes are LVT devices
.subckt sensor_lvt g d s b
Egs gs 0 g s 1
Eds ds 0 d s 1
Ebs bs 0 b s 1
XMsense ds gs 0 bs sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sensor_lvt
Xsense_m1p inp xlna.xcore.xp srcp vss sensor
Xsense_m1n inn xlna.xcore.xn srcn vss sensor
Xsense_m3p xlna.vcas outp xlna.xcore.xp vss sensor_lvt
Xsense_m3n xlna.vcas outn xlna.xcore.xn vss sensor_lvt

* vcas source sensor
* One 10 um finger of the bias block's PMOS that feeds the vcas branch.
.subckt sensor_p g d s b
Egs gs 0 g s 1
Eds ds 0 d s 1
Ebs bs 0 b s 1
XMsense ds gs 0 bs sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends sensor_p
Xsense_vcas_source xlna.xbias.pbias xlna.xbias.vraw vdd vdd sensor_p
