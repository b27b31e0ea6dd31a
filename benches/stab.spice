* poplna stability bench: mu in differential and common mode after trim
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply and reference
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}

* switches of the three runs
* rboard joins the board's ports, rpins the ports at the IP's pins, rprobe the output ports,
* and iret drives the source return. Each is set before its run.
.param rboard=1m rpins=1e12 rprobe=1e12 drive=0.5 iret=0

* ports at the board, ahead of the DC block and L_G; they double as the trim search's drive
Vdrv_p drv_p 0 dc 0 ac {drive} portnum 1 z0 50
Vdrv_n drv_n 0 dc 0 ac {drive} 180 portnum 2 z0 50
Rbrd_p drv_p src_p {rboard}
Rbrd_n drv_n src_n {rboard}

* output ports, cut off while the search runs, so that it sees the mixer load alone
Rprb_p outp prb_p {rprobe}
Rprb_n outn prb_n {rprobe}
Cprb_p prb_p port_p 1u
Cprb_n prb_n port_n 1u
Vprb_p port_p 0 dc 0 ac 0 portnum 3 z0 50
Vprb_n port_n 0 dc 0 ac 0 portnum 4 z0 50

* ports at the IP's pins, on the receiver's pad
* With the board's ports cut off, the DC block and L_G hang open and carry no current.
Rpin_p gate_p pin_p {rpins}
Rpin_n gate_n pin_n {rpins}
Cpin_p pin_p pinport_p 1u
Cpin_n pin_n pinport_n 1u
Vpin_p pinport_p 0 dc 0 ac 0 portnum 5 z0 50
Vpin_n pinport_n 0 dc 0 ac 0 portnum 6 z0 50

* common-mode test current into both source nodes
* In its run each gate follows its source through rboot, so that C_ex and Cgs, which stand
* across gate and source, carry none of it.
.param rboot=1e12
Iret_p 0 srcp dc 0 ac {iret}
Iret_n 0 srcn dc 0 ac {iret}
Eboot_p boot_p 0 srcp 0 1
Eboot_n boot_n 0 srcn 0 1
Rboot_p boot_p bootc_p {rboot}
Rboot_n boot_n bootc_n {rboot}
Cboot_p bootc_p inp 1
Cboot_n bootc_n inn 1

Xmixer outp outn vss mixer_load

.include benches/trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* four-port S parameters at the board, 200 points per decade
alterparam rprobe = 1m
reset
sp dec 200 0.1g 10g
wrdata stab_sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* the same at the IP's pins, without L_G and the DC block
alterparam rboard = 1e12
alterparam rpins = 1m
reset
sp dec 200 0.1g 10g
wrdata stab_sparams_pins.txt S_5_5 S_5_6 S_5_3 S_5_4 S_6_5 S_6_6 S_6_3 S_6_4 S_3_5 S_3_6 S_3_3 S_3_4 S_4_5 S_4_6 S_4_3 S_4_4

* common-mode source return at srcp, with the IP off
* en low leaves the input devices and cascodes without current, so the test current sees
* Ls, R_cm, the source nodes' other capacitance and the bonds, and no channel.
alterparam rboard = 1m
alterparam rpins = 1e12
alterparam rprobe = 1e12
alterparam drive = 0
alterparam iret = 1
alterparam rboot = 1m
alterparam en_on = 0
reset
ac dec 200 0.1g 10g
let zret_re = real(v(srcp))
let zret_im = imag(v(srcp))
wrdata stab_return.txt zret_re zret_im
.endc
.end
