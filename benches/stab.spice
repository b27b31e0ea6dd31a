* poplna stability bench: mu in differential and common mode after trim
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply and reference
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref {iref_scale*125u}

* input ports double as the trim search's drive
Vdrv_p src_p 0 dc 0 ac 0.5 portnum 1 z0 50
Vdrv_n src_n 0 dc 0 ac 0.5 180 portnum 2 z0 50

* output ports, cut off by rprobe while the search runs, so that it sees the mixer load alone
.param rprobe=1e12
Rprb_p outp prb_p {rprobe}
Rprb_n outn prb_n {rprobe}
Cprb_p prb_p port_p 1u
Cprb_n prb_n port_n 1u
Vprb_p port_p 0 dc 0 ac 0 portnum 3 z0 50
Vprb_n port_n 0 dc 0 ac 0 portnum 4 z0 50

Xlna inp inn outp outn iref cex0 cex1 cex2 tank0 tank1 en vdd vss lna
Xmixer outp outn vss mixer_load

.include benches/trim_search.inc

.control
set num_threads=1

* four-port S parameters at 200 points per decade
alterparam rprobe = 1m
reset
sp dec 200 0.1g 10g
set wr_singlescale
set wr_vecnames
wrdata stab_sparams.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
