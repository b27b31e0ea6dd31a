Noise of a matched 3 dB pi pad at 290 K from a 358 K source
Vsource source 0 dc 0 ac 1
Rsource source in 50

* Pad at 290 K through dtemp, because instance temp= is an offset in noise
Rshunt1 in 0 292.402 dtemp=-68.15
Rseries in out 17.6148 dtemp=-68.15
Rshunt2 out 0 292.402 dtemp=-68.15

* Keep the load silent so the figure is the pad's alone
Rload out 0 50 noisy=0

.temp 85

.control
set num_threads=1
set sqrnoise
noise v(out) Vsource lin 5 2.40e9 2.48e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata measure_noise.txt onoise_spectrum onoise_rsource
.endc
.end
