* mirror_op: operating points of the output mirror, low range

.include ../netlist/wacrssi.spice
.include fixture.inc
.param iin=2u range=0 cal=0 code=16 irefcal=0 cpd=2p
.param ramp=0 tramp=10u adcnoise=1

* every op starts again from zero and can fall back to a transient op that ends with the loop
* off and G below ground, so G is given a start in the on state
.nodeset v(xdut.g)=0.39

.control
option numdgt=8

* 2 uA a unit
op
let unit_gm = @n.xdut.xcore.xmirror.xmu0.nsg13_hv_nmos[gm]
let unit_gmb = @n.xdut.xcore.xmirror.xmu0.nsg13_hv_nmos[gmb]
let unit_ids = @n.xdut.xcore.xmirror.xmu0.nsg13_hv_nmos[ids]
let output_gm = @n.xdut.xcore.xmirror.xmo.nsg13_hv_nmos[gm]
let output_gmb = @n.xdut.xcore.xmirror.xmo.nsg13_hv_nmos[gmb]
let output_ids = @n.xdut.xcore.xmirror.xmo.nsg13_hv_nmos[ids]
print unit_gm unit_gmb unit_ids output_gm output_gmb output_ids

* output stack
let g_v = v(xdut.g)
let dout_v = v(xdut.dout)
let vdiv_v = v(xdut.xcore.vdiv)
let divider_vds_v = v(xdut.steer) - v(xdut.dout)
let steer_vds_v = v(out) - v(xdut.steer)
let steer_margin_v = steer_vds_v - @n.xdut.xcore.xmirror.xmso.nsg13_hv_nmos[vdss]
print g_v dout_v vdiv_v divider_vds_v steer_vds_v steer_margin_v

* current out of g through the idle switches and the range switch, 50 nA in
alter ipd dc = 50n
op
let leak = @n.xdut.xcore.xmirror.xmrn.nsg13_hv_nmos[ise] + @n.xdut.xcore.xmirror.xmrp.nsg13_hv_pmos[ise]
let unit = 1
while unit < 50
  set index = $&unit
  let leak = leak + @n.xdut.xcore.xmirror.xmc{$index}.nsg13_hv_nmos[ide]
  let unit = unit + 1
end
let g_leak_pa = 1e12 * abs(leak)
let g_leak_signed_pa = 1e12 * leak
print g_leak_pa g_leak_signed_pa

.endc

.end
