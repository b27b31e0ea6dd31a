* poplna bias block alone: replica gate voltage, vcas and supply current, on and off
* The reference flows from its own source at the supply voltage, as in the amplifier's
* benches, so the supply source carries the block's own current only.

* supply and reference, ramped from zero so the start-up device brings the block up
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vrefsup vref 0 pwl(0 0 100n {vdd})
Iref vref iref pwl(0 0 100n {iref_scale*125u})

* loads as the core puts them
* Each gate feed ends on an input gate and its input network, a few hundred fF with no DC
* path. vcas drives the gates of the two cascodes, 2 x 48 um at L = 0.15, about 170 fF.
Cgp gp 0 300f
Cgn gn 0 300f
Cvcas vcas 0 170f

* enable through 1 kohm from the supply
Ren vdd en 1k

Xbias iref gp gn vcas en vdd 0 lna_bias

* second block held off with its reference on
Vsupplyoff vddoff 0 pwl(0 0 100n {vdd})
Vrefsupoff vrefoff 0 pwl(0 0 100n {vdd})
Irefoff vrefoff irefoff pwl(0 0 100n {iref_scale*125u})
Cgpoff gpoff 0 300f
Cgnoff gnoff 0 300f
Cvcasoff vcasoff 0 170f
Renoff enoff 0 1k
Xbiasoff irefoff gpoff gnoff vcasoff enoff vddoff 0 lna_bias

.control
set num_threads=1
save iref vcas gp vsupply#branch xbias.vraw xbias.nlevel xbias.nshift xbias.nsrc vsupplyoff#branch

* Settle for 20 us, more than 10 time constants of the gate feeds into their loads
tran 10n 20u 0 10n
meas tran vgate find v(iref) at=19.9u
meas tran vcas find v(vcas) at=19.9u
meas tran vgp find v(gp) at=19.9u
meas tran supply find i(vsupply) at=19.9u
meas tran offsupply find i(vsupplyoff) at=19.9u
if vgate = 0 or vcas = 0 or supply = 0 or offsupply = 0
  echo "bias_block: a measure failed"
  quit 1
end
let supply_ua = -1e6 * supply
let off_supply_ua = -1e6 * offsupply
echo "vgate_v = $&vgate"
echo "vcas_v = $&vcas"
echo "vgp_v = $&vgp"
echo "supply_ua = $&supply_ua"
echo "off_supply_ua = $&off_supply_ua"
meas tran vraw find v(xbias.vraw) at=19.9u
meas tran vnl find v(xbias.nlevel) at=19.9u
meas tran vns find v(xbias.nshift) at=19.9u
meas tran vnsrc find v(xbias.nsrc) at=19.9u
let shift = vraw - vnl
let vgl = vnl - vns
let vgc = vgate - vns
let vgr = vgate - vnsrc
echo "shift_v = $&shift"
echo "vglevel_v = $&vgl"
echo "vgcopy_v = $&vgc"
echo "vgrep_v = $&vgr"
echo "nshift_v = $&vns"
.endc
.end
