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
echo "vcas = $&v(vcas)"
echo "vcas2 = $&v(vcas2)"
echo "vbn = $&v(vbn)"
echo "vptat = $&v(xdac.nptat)"
echo "vqb_ce = $&v(xdac.nc)"
.endc
.end
