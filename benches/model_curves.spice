* poplna model curves: drain current of the core against gate and output voltage
* Run by python3 -m lna.trim after the corner's header and netlist. The circuit is apart from
* the small-signal fixtures, whose tank bank at code 3 needs gmin stepping at -40 C at every
* point of a DC sweep.
.include model_fixtures.inc

* supply
Vsupply sup 0 {vdd}

* core, both gates swept against each other so that scm holds still
Xcore_dc sup core_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let temps = vector(2)
let temps[0] = $&model_temp
let temps[1] = $&other_temp
let index = 0
while index < 2
  let temp_now = temps[index]
  option temp = $&temp_now
  echo "model: block runs at $&temp_now C"

  * drain current against gate and output voltage
  dc v.xcore_dc.vsweep_p -0.15 0.15 0.005
  let drain_a = i(v.xcore_dc.vout_p)
  let gate_drive = v(xcore_dc.inp) - v(xcore_dc.gsw_p)
  wrdata blocks_gate_sweep_t$&index gate_drive drain_a
  dc v.xcore_dc.vout_p 0.1 1.7 0.01
  let drain_a = i(v.xcore_dc.vout_p)
  let out_v = v(xcore_dc.outp)
  wrdata blocks_out_sweep_t$&index out_v drain_a

  let index = index + 1
end
.endc
