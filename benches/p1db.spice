* poplna compression bench: transient power sweep at the trimmed codes
.include cells/ind_q.spice
.include cells/lna.spice
.include benches/board.spice
.include benches/mixer_load.spice

* supply, reference and differential drive
* drive is the peak source voltage per side, set for each level by the sweep below.
.param drive=1m
Vsupply vsup 0 {vdd}
Vrefsup vref 0 {vdd}
Iref vref iref_src {iref_scale*125u}
Vdrv_p drv_p 0 dc 0 ac 0.5 sin(0 {drive} 2.44g)
Vdrv_n drv_n 0 dc 0 ac 0.5 180 sin(0 {-drive} 2.44g)
Rsrc_p drv_p src_p 50
Rsrc_n drv_n src_n 50

Xmixer outp outn vss mixer_load

.include benches/trim_search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the available power in dBm
* Each level is written to p1db_LEVELdbm.txt, and the post script takes the levels from
* those names. drive is the peak per side for that power into the 100 ohm source.
foreach level -40 -34 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6
  let drive_v = sqrt(8 * 100 * 1e-3 * 10^($level / 10)) / 2
  alterparam drive = $&drive_v
  reset

  * 15 ns from the operating point; the post script reads the last 10 ns
  tran 2p 15n 0 2p
  let vsrc = v(drv_p) - v(drv_n)
  let vout_p = v(outp)
  let vout_n = v(outn)
  wrdata p1db_{$level}dbm.txt vsrc vout_p vout_n
  echo "p1db: $level dBm done, $&drive_v V peak per side"
end
.endc
.end
