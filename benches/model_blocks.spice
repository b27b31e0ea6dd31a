* poplna model blocks: admittances and noise of each block
* Run by python3 -m lna.trim after the corner's header and netlist. Every fixture drives its
* block differentially (+1/2 and -1/2), so each figure is that of the half-circuit.
.include model_fixtures.inc

* supply
Vsupply sup 0 {vdd}

* core: gate, source and output driven in turn
Xcore_g sup core_fixture gate_ac=1
Xcore_s sup core_fixture source_ac=1
Xcore_o sup core_fixture out_ac=1

* C_ex bank at codes 0 and 7
Xbank0_g sup bank_fixture gate_ac=1
Xbank0_s sup bank_fixture source_ac=1
Xbank7_g sup bank_fixture bit0=1 bit1=1 bit2=1 gate_ac=1
Xbank7_s sup bank_fixture bit0=1 bit1=1 bit2=1 source_ac=1

* tank bank at codes 0 and 3
Xtank0 sup tank_fixture
Xtank3 sup tank_fixture bit0=1 bit1=1

* mixer input
Vmix_p mix_p 0 dc {out_dc_v} ac 0.5
Vmix_n mix_n 0 dc {out_dc_v} ac 0.5 180
Xmixer mix_p mix_n 0 mixer_load

* bias block's gate feeds, driven through 1 F so that the gates keep their own DC level
Iref sup iref {iref_scale*125u}
Cbias_p bias_gp bdrv_p 1
Cbias_n bias_gn bdrv_n 1
Vbias_p bdrv_p 0 dc 0 ac 0.5
Vbias_n bdrv_n 0 dc 0 ac 0.5 180
Cbias_vcas bias_vcas 0 10f
Rbias_en sup bias_en 1k
Xbias iref bias_gp bias_gn bias_vcas bias_en sup 0 lna_bias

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

  * operating point
  op
  let gate_v = v(xcore_g.inp)
  let out_dc = v(xtank0.outp)
  let temp_out = temp_now
  wrdata blocks_op_t$&index temp_out gate_v out_dc

  * small-signal ports
  ac lin 25 1.9g 3.1g
  let core_g_vg = (v(xcore_g.inp) - v(xcore_g.inn)) / 2
  let core_g_vs = (v(xcore_g.srcp) - v(xcore_g.srcn)) / 2
  let core_g_vo = (v(xcore_g.outp) - v(xcore_g.outn)) / 2
  let core_g_ig = (i(v.xcore_g.vgate_n) - i(v.xcore_g.vgate_p)) / 2
  let core_g_is = (i(v.xcore_g.vsrc_n) - i(v.xcore_g.vsrc_p)) / 2
  let core_g_io = (i(v.xcore_g.vout_p) - i(v.xcore_g.vout_n)) / 2
  let core_s_vg = (v(xcore_s.inp) - v(xcore_s.inn)) / 2
  let core_s_vs = (v(xcore_s.srcp) - v(xcore_s.srcn)) / 2
  let core_s_vo = (v(xcore_s.outp) - v(xcore_s.outn)) / 2
  let core_s_ig = (i(v.xcore_s.vgate_n) - i(v.xcore_s.vgate_p)) / 2
  let core_s_is = (i(v.xcore_s.vsrc_n) - i(v.xcore_s.vsrc_p)) / 2
  let core_s_io = (i(v.xcore_s.vout_p) - i(v.xcore_s.vout_n)) / 2
  let core_o_vg = (v(xcore_o.inp) - v(xcore_o.inn)) / 2
  let core_o_vs = (v(xcore_o.srcp) - v(xcore_o.srcn)) / 2
  let core_o_vo = (v(xcore_o.outp) - v(xcore_o.outn)) / 2
  let core_o_ig = (i(v.xcore_o.vgate_n) - i(v.xcore_o.vgate_p)) / 2
  let core_o_is = (i(v.xcore_o.vsrc_n) - i(v.xcore_o.vsrc_p)) / 2
  let core_o_io = (i(v.xcore_o.vout_p) - i(v.xcore_o.vout_n)) / 2
  wrdata blocks_core_t$&index core_g_vg core_g_vs core_g_vo core_g_ig core_g_is core_g_io core_s_vg core_s_vs core_s_vo core_s_ig core_s_is core_s_io core_o_vg core_o_vs core_o_vo core_o_ig core_o_is core_o_io
  let bank0_gg = -i(v.xbank0_g.vg)
  let bank0_sg = -i(v.xbank0_g.vs)
  let bank0_gs = -i(v.xbank0_s.vg)
  let bank0_ss = -i(v.xbank0_s.vs)
  let bank7_gg = -i(v.xbank7_g.vg)
  let bank7_sg = -i(v.xbank7_g.vs)
  let bank7_gs = -i(v.xbank7_s.vg)
  let bank7_ss = -i(v.xbank7_s.vs)
  let tank0_y = -i(v.xtank0.vo_p) / 0.5
  let tank3_y = -i(v.xtank3.vo_p) / 0.5
  let mixer_y = -i(vmix_p) / 0.5
  let bias_y = -i(vbias_p) / 0.5
  wrdata blocks_passive_t$&index bank0_gg bank0_sg bank0_gs bank0_ss bank7_gg bank7_sg bank7_gs bank7_ss tank0_y tank3_y mixer_y bias_y

  * core output noise current per side, gate and source at AC ground
  noise v(xcore_g.noise_a) v.xcore_g.vgate_p lin 1 2.44g 2.44g
  let core_noise = onoise_spectrum
  wrdata blocks_noise_t$&index core_noise

  let index = index + 1
end
.endc
