* poplna model fixtures
.param side_ma = {1.5*iref_scale}
.param source_v = 0.079
.param out_drop_v = 0.3
.param out_dc_v = {vdd-out_drop_v}
.param bank_gate_v = 0.9

* core fixture, one drive pattern per instance
* The bias block sets the gates and vcas as in the amplifier, through 1 H feeds that are open
* at RF, and each source returns to scm through 1 H and Ls's DC loss. The ports are driven
* through 1 F, so that the sources of the drive carry no DC.
.subckt core_fixture sup gate_ac=0 source_ac=0 out_ac=0
Iref sup iref {iref_scale*125u}
Ren sup en 1k
Xbias iref gp gn bias_vcas en sup 0 lna_bias
Lfeed_p gp gsw_p 1
Lfeed_n gn gsw_n 1
Vsweep_p gsw_p inp 0
Esweep_n inn gsw_n gsw_p inp 1
Lfeed_vcas bias_vcas vcas 1
Cground_vcas vcas 0 1
Cgate_p inp gdrv_p 1
Cgate_n inn gdrv_n 1
Vgate_p gdrv_p 0 dc 0 ac {gate_ac/2}
Vgate_n gdrv_n 0 dc 0 ac {gate_ac/2} 180
Lreturn_p srcp ret_p 1
Lreturn_n srcn ret_n 1
Rreturn_p ret_p scm {6.283185307*2.44e9*1.6e-9/10}
Rreturn_n ret_n scm {6.283185307*2.44e9*1.6e-9/10}
Csrc_p srcp sdrv_p 1
Csrc_n srcn sdrv_n 1
Vsrc_p sdrv_p 0 dc 0 ac {source_ac/2}
Vsrc_n sdrv_n 0 dc 0 ac {source_ac/2} 180
Vout_p sup outp dc {out_drop_v} ac {out_ac/2} 180
Vout_n sup outn dc {out_drop_v} ac {out_ac/2}
Hnoise noise_a 0 Vout_p 1
Xcore inp inn srcp srcn scm outp outn vcas 0 lna_core
.ends core_fixture

* C_ex bank fixture, one code and one driven port per instance
.subckt bank_fixture sup bit0=0 bit1=0 bit2=0 gate_ac=0 source_ac=0
Vg g 0 dc {bank_gate_v} ac {gate_ac}
Vs s 0 dc {source_v} ac {source_ac}
Rb0 b0 d0 1k
Rb1 b1 d1 1k
Rb2 b2 d2 1k
Vb0 d0 0 {vdd*bit0}
Vb1 d1 0 {vdd*bit1}
Vb2 d2 0 {vdd*bit2}
Xbank g s b0 b1 b2 0 lna_cex_bank
.ends bank_fixture

* tank bank fixture, one code per instance
* Both sides' core current is drawn from the outputs, which return to the common node through
* 1 H, so R_tcm sets their DC level. The outputs are driven through 1 F.
.subckt tank_fixture sup bit0=0 bit1=0
Iout_p outp 0 {side_ma*1m}
Iout_n outn 0 {side_ma*1m}
Lfeed_p tcm outp 1
Lfeed_n tcm outn 1
Cdrv_p outp drv_p 1
Cdrv_n outn drv_n 1
Vo_p drv_p 0 dc 0 ac 0.5
Vo_n drv_n 0 dc 0 ac 0.5 180
Rt0 t0 d0 1k
Rt1 t1 d1 1k
Vt0 d0 0 {vdd*bit0}
Vt1 d1 0 {vdd*bit1}
Ren sup en 1k
Xtank outp outn tcm t0 t1 en sup 0 lna_tank_bank
.ends tank_fixture

