S11 of a 200 ohm load on a floating 100 ohm port
* Port 2 only completes the two ports that sp needs
Vport1 inp inn dc 0 ac 1 portnum 1 z0 100
Vport2 aux 0 dc 0 ac 1 portnum 2 z0 50
Rload inp inn 200
Raux aux 0 50

* Hold the floating pair at DC, otherwise the operating point is singular
Rhold inn 0 1e12

.control
set num_threads=1
sp lin 5 2.40e9 2.48e9 0
set wr_singlescale
set wr_vecnames
wrdata measure_s11.txt S_1_1 Z_1_1
.endc
.end
