bias and dac at every code
.include circuits/faiga_bias.spice
.include circuits/faiga_dac.spice
.param code=31
.param pdv=0
vcc vcc 0 {vdd}
iref vcc iref 100u
vpd pd 0 {pdv}
vg4 gain4 0 {vdd*floor(code/16)}
vg3 gain3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vg2 gain2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vg1 gain1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vg0 gain0 0 {vdd*(code-2*floor(code/2))}
xbias vcc 0 iref pd vbn vcas2 iref_dac faiga_bias
xdac vcc 0 gain4 gain3 gain2 gain1 gain0 pd iref_dac vbn vcas vctrl faiga_dac
* stand-in sink load on vbn
XMload vld vbn 0 0 sg13_hv_nmos w=2500u l=0.5u ng=250
vld vcc vld 0
.control
set num_threads=1
foreach c 0 1 8 16 30 31
  alterparam code=$c
  reset
  op
  let dv = 1000*(v(vctrl)-v(vcas))
  echo "dv_code{$c}_mv = $&dv"
end

* levels at code 31, where the largest unit drains to vctrl
let vcc_drop_vcas = v(vcc)-v(vcas)
let vcc_drop_vcas2 = v(vcc)-v(vcas2)
let vce_qb = v(xdac.nc)-v(xdac.nptat)
let vbc_qb = v(xdac.na)-v(xdac.nc)
let vds_cascode_mcc = v(xdac.vpp)-v(xdac.nc)
let vds_unit_min = v(xdac.n4)
let vds_ladder_sink = v(xdac.top)
let i_unit_ua = 1e6*@n.xdac.xmnd.nsg13_hv_nmos[ids]
echo "vcas_below_vcc = $&vcc_drop_vcas"
echo "vcas2_below_vcc = $&vcc_drop_vcas2"
echo "vbn = $&v(vbn)"
echo "vptat = $&v(xdac.nptat)"
echo "vce_qb = $&vce_qb"
echo "vbc_qb = $&vbc_qb"
echo "vds_mcc = $&vds_cascode_mcc"
echo "vds_unit_min = $&vds_unit_min"
echo "vds_ladder_sink = $&vds_ladder_sink"
echo "i_unit_ua = $&i_unit_ua"
echo "hold_v = $&v(xdac.hold)"
.endc
.end
