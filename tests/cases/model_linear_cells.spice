* poplna linear stand-ins of the leaf blocks
* Every block is linear around its bias, so the half-circuit model can match ngspice exactly.
* The S11 minimum lies near 2.44 GHz at C_ex code 3 with Cgs 40 fF, a 150 fF fixed C_ex,
* 10 fF units, Cgd 8 fF and gm 12.5 mS, beside the board's 13.3 nH L_G and the 1.6 nH Ls.

* unit switch, 1 ohm on and 1 Gohm off, set by its control pin against vss
* ngspice 45 reads an S switch as off in an AC analysis whatever its control, so the switch is
* a B source whose conductance follows the control.
.subckt unit_switch a b on vss
.param on_ohm=1 off_ohm=1g
Bswitch a b I={v(a,b) * (0.5*(1 + tanh((v(on,vss) - 0.9)/0.05))/on_ohm + 1/off_ohm)}
.ends unit_switch

* input core, one side per group
* Each side draws 1.5 mA at a gate drive of 0.814 V above its source. The B source keeps a
* mild cubic and an output knee near 0.4 V, both flat at the bias, so the small-signal part
* is the linear gm, Cgs, Cgd, Cout and ro alone.
.subckt lna_core inp inn srcp srcn scm outp outn vcas vss
.param gm=12.5m soft_v=0.3 side_a=1.5m vgs_bias=0.814 knee_v=0.2
Cgs_p inp srcp 40f
Cgd_p inp outp 8f
Cout_p outp vss 30f
Ro_p outp srcp 10k
Bm_p outp srcp I={(side_a + gm*soft_v*tanh((v(inp,srcp)-vgs_bias)/soft_v)) * tanh(v(outp,srcp)/knee_v)}
Cgs_n inn srcn 40f
Cgd_n inn outn 8f
Cout_n outn vss 30f
Ro_n outn srcn 10k
Bm_n outn srcn I={(side_a + gm*soft_v*tanh((v(inn,srcn)-vgs_bias)/soft_v)) * tanh(v(outn,srcn)/knee_v)}
Rcm scm vss 25
.ends lna_core

* C_ex bank, one side
* Each unit has its own switch, so a bit's admittance is exactly its weight times a unit's.
.subckt lna_cex_bank g s b0 b1 b2 vss
Cfixed g s 150f
C0 g sw0 10f
XS0 sw0 s b0 vss unit_switch
C1a g sw1a 10f
XS1a sw1a s b1 vss unit_switch
C1b g sw1b 10f
XS1b sw1b s b1 vss unit_switch
C2a g sw2a 10f
XS2a sw2a s b2 vss unit_switch
C2b g sw2b 10f
XS2b sw2b s b2 vss unit_switch
C2c g sw2c 10f
XS2c sw2c s b2 vss unit_switch
C2d g sw2d 10f
XS2d sw2d s b2 vss unit_switch
.ends lna_cex_bank

* bias: 125 uA into 7.2 kohm sets the gates and vcas at 0.9 V
.subckt lna_bias iref gp gn vcas en vdd vss
Rref iref vss 7.2k
Rgp iref gp 100k
Rgn iref gn 100k
Rcas iref vcas 10k
Ccas vcas vss 10p
.ends lna_bias

* output tank bank
* Each unit is two 240 fF capacitors in series through a switch, 120 fF across the outputs
* when on; 1 Mohm holds the floating nodes at DC.
.subckt lna_tank_bank outp outn tcm t0 t1 en vdd vss
Cfixed outp outn 0.77p
Ca1 outp a1 240f
XS1 a1 b1 t0 vss unit_switch
Cb1 b1 outn 240f
Rha1 a1 vss 1meg
Rhb1 b1 vss 1meg
Ca2a outp a2a 240f
XS2a a2a b2a t1 vss unit_switch
Cb2a b2a outn 240f
Rha2a a2a vss 1meg
Rhb2a b2a vss 1meg
Ca2b outp a2b 240f
XS2b a2b b2b t1 vss unit_switch
Cb2b b2b outn 240f
Rha2b a2b vss 1meg
Rhb2b b2b vss 1meg
Rtcm vdd tcm 100
.ends lna_tank_bank

* mixer input, 2 kohm and 50 fF per side behind a DC block
.subckt mixer_load inp inn vss
Cblock_p inp mp 1u
Rload_p mp vss 2k
Cload_p mp vss 50f
Cblock_n inn mn 1u
Rload_n mn vss 2k
Cload_n mn vss 50f
.ends mixer_load
