gain cell block bench, inside the core with the output stage as its load
.include circuits/faiga_core.spice

.param dv=-0.2 vid=0.22 fin=2g vstep=0

* thermal nodes diverge at the fast hot crossings
.option warn=1 gmin=1e-10
.nodeset v(vbn)=0.95

* supply and sink reference
Vdd vcc 0 {vdd}
Vsup vcc vccb 0
Iref vcc vbn 100u
XMref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u

* differential drive from the input followers, with a step for the low-frequency gain
Vcm cm 0 {vdd-0.3-0.9}
Vp sp cm dc 0 ac 0.5 sin(0 {vid/4} {fin})
Vn sn cm dc 0 ac 0.5 180 sin(0 {-vid/4} {fin})
Vstepp stepp sp pwl(0 0 0.5n 0 0.52n {vstep/2})
Vstepn stepn sn pwl(0 0 0.5n 0 0.52n {-vstep/2})
Rsp stepp bufp 25
Rsn stepn bufn 25

* cascode and control rails
Vcasi vcasi 0 {vdd-0.40}
Rcas vcasi vcas 100
Vctl vctrli vcasi {dv}
Rctl vctrli vctrl 100

Vcas2 vcas2 0 {vdd-0.40}
X1 vccb 0 bufp bufn outp outn vcas vctrl vcas2 vbn injp injn faiga_core

* next stage load
XRlp vccb outp 0 rppd w=8u l=1.27u
XRln vccb outn 0 rppd w=8u l=1.27u
XClp outp 0 cap_cmim w=5.1u l=5.1u
XCln outn 0 cap_cmim w=5.1u l=5.1u

.control
set num_threads=1

* dc levels at full gain
op
let dc_bufp_v = v(bufp)
let dc_emitter_v = v(x1.emp)
let dc_midp_v = v(x1.midp)
let dc_out_drop_v = v(vccb) - v(x1.midp)
let dc_tail_vds_v = v(x1.tail)
let dc_comp_vds_v = v(x1.compp)
let i_tail_ma = @n.x1.xmt.nsg13_hv_nmos[ids] * 1e3
let i_comp_ma = (@n.x1.xmcp.nsg13_hv_nmos[ids] + @n.x1.xmcn.nsg13_hv_nmos[ids]) * 1e3
let i_supply_ma = i(vsup) * 1e3
echo "dc_bufp_v = $&dc_bufp_v"
echo "dc_emitter_v = $&dc_emitter_v"
echo "dc_midp_v = $&dc_midp_v"
echo "dc_out_drop_v = $&dc_out_drop_v"
echo "dc_tail_vds_v = $&dc_tail_vds_v"
echo "dc_comp_vds_v = $&dc_comp_vds_v"
echo "i_tail_ma = $&i_tail_ma"
echo "i_comp_ma = $&i_comp_ma"
echo "i_supply_ma = $&i_supply_ma"
let cmv = (v(x1.midp) + v(x1.midn)) / 2
set cmref = "$&cmv"

* base currents drawn from the rails
let ib_vcas_ua = (v(vcasi) - v(vcas)) / 100 * 1e6
let ib_vctrl_ua = (v(vctrli) - v(vctrl)) / 100 * 1e6
echo "ib_vcas_ua_m200 = $&ib_vcas_ua"
echo "ib_vctrl_ua_m200 = $&ib_vctrl_ua"
alterparam dv = 0.06
reset
op
let ib_vcas_ua = (v(vcasi) - v(vcas)) / 100 * 1e6
let ib_vctrl_ua = (v(vctrli) - v(vctrl)) / 100 * 1e6
let i_supply_ma = i(vsup) * 1e3
echo "ib_vcas_ua_p060 = $&ib_vcas_ua"
echo "ib_vctrl_ua_p060 = $&ib_vctrl_ua"
echo "i_supply_ma_p060 = $&i_supply_ma"

* unsteered reference with the steering devices cut off
alterparam dv = -0.4
reset
ac dec 10 1e9 10e9
let gdb = db((v(x1.midp) - v(x1.midn)) / (v(bufp) - v(bufn)))
meas ac g_unsteered find gdb at=1e9
echo "g_unsteered = $&g_unsteered"
destroy all

* gain law, common mode, bandwidth and group delay over dv
* AC inverts the thermal term, so its low-frequency step and the group delay near
* 0.3 GHz read wrong here. The transient step further down gives the true step.
set step = 0
set cmhi = -1e3
set cmlo = 1e3
set bwlo = 1e3
set gdhi = 0
set lfhi = -1e3
set lflo = 1e3
foreach point m200 m190 m180 m170 m160 m150 m140 m130 m120 m110 m100 m090 m080 m070 m060 m050 m040 m030 m020 m010 000 p010 p020 p030 p040 p050 p060 p070 p080 p090 p100
  let dvv = -0.2 + 0.01 * $step
  alterparam dv = $&dvv
  reset
  op
  let cm_shift_mv = ((v(x1.midp) + v(x1.midn)) / 2 - $cmref) * 1e3
  echo "cm_shift_mv_$point = $&cm_shift_mv"
  set cmnow = "$&cm_shift_mv"
  ac dec 50 10meg 200g
  let h = (v(x1.midp) - v(x1.midn)) / (v(bufp) - v(bufn))
  let gdb = db(h)
  let gd = -deriv(cph(h)) / (2 * pi)
  meas ac g1g find gdb at=1e9
  meas ac g10m find gdb at=1e7
  let target = g1g - 3
  let bwf = 0
  meas ac bwf when gdb=target fall=1
  meas ac gdmax max gd from=0.3e9 to=20e9
  meas ac gdmin min gd from=0.3e9 to=20e9
  meas ac gpk max gdb from=1e9 to=200e9
  let lf_step = g10m - g1g
  let bw_ghz = bwf / 1e9
  let gd_var_ps = (gdmax - gdmin) * 1e12
  let peak_db = gpk - g1g
  echo "g_$point = $&g1g"
  echo "lf_step_ac_$point = $&lf_step"
  echo "bw_ghz_$point = $&bw_ghz"
  echo "gd_var_ps_$point = $&gd_var_ps"
  echo "peak_db_$point = $&peak_db"
  let x = $cmhi
  let y = $cmnow
  let x = (x + y + abs(x - y)) / 2
  set cmhi = "$&x"
  let x = $cmlo
  let x = (x + y - abs(x - y)) / 2
  set cmlo = "$&x"
  let x = $bwlo
  let x = (x + bw_ghz - abs(x - bw_ghz)) / 2
  set bwlo = "$&x"
  let x = $gdhi
  let x = (x + gd_var_ps + abs(x - gd_var_ps)) / 2
  set gdhi = "$&x"
  let x = $lfhi
  let x = (x + lf_step + abs(x - lf_step)) / 2
  set lfhi = "$&x"
  let x = $lflo
  let x = (x + lf_step - abs(x - lf_step)) / 2
  set lflo = "$&x"
  let next = $step + 1
  set step = "$&next"
  destroy all
end
echo "cm_shift_max_mv = $cmhi"
echo "cm_shift_min_mv = $cmlo"
echo "bw_min_ghz = $bwlo"
echo "gd_var_max_ps = $gdhi"
echo "lf_step_ac_max_db = $lfhi"
echo "lf_step_ac_min_db = $lflo"

* low-frequency gain step by transient at the macro's control differences at tt
* The gain after the heat settles comes from the end of a 41 ns step response and
* is set against the 1 GHz AC gain.
set step = 0
foreach code 31 16 0
  let c = $step
  let dvv = -0.173 * (c eq 0) - 0.058 * (c eq 1) + 0.063 * (c eq 2)
  alterparam dv = $&dvv
  alterparam vid = 0
  alterparam vstep = 2m
  reset
  ac lin 1 1e9 1e9
  let g1g = db((v(x1.midp) - v(x1.midn)) / (v(bufp) - v(bufn)))
  set gain_ac = "$&g1g"
  tran 5p 41n 0 5p
  let vi = v(bufp) - v(bufn)
  let vo = v(x1.midp) - v(x1.midn)
  let last = length(vo) - 1
  let gdc = (vo[last] - vo[0]) / (vi[last] - vi[0])
  let step_db = db(gdc) - $gain_ac
  echo "lf_step_tran_code$code = $&step_db"
  let next = $step + 1
  set step = "$&next"
  destroy all
end
alterparam vstep = 0

* large signal at 2 ghz: thd at the top, -18 db and -23 db points, vce at both ends
set step = 0
set vcehi = 0
foreach case m200_022 p030_064 p050_064 m200_064 p100_064
  let c = $step
  let dvv = -0.2 * ((c eq 0) + (c eq 3)) + 0.03 * (c eq 1) + 0.05 * (c eq 2) + 0.1 * (c eq 4)
  let vidv = 0.22 * (c eq 0) + 0.64 * (c ne 0)
  alterparam dv = $&dvv
  alterparam vid = $&vidv
  reset
  tran 1p 4n 0 1p
  let vce_pair = vecmax(v(x1.emn) - v(x1.degp))
  let x = vecmax(v(x1.emp) - v(x1.degn))
  let vce_pair = (vce_pair + x + abs(vce_pair - x)) / 2
  let vce_cascode = vecmax(v(x1.midn) - v(x1.emn))
  let x = vecmax(v(x1.midp) - v(x1.emp))
  let vce_cascode = (vce_cascode + x + abs(vce_cascode - x)) / 2
  let vce_steering = vecmax(v(x1.stn) - v(x1.emn))
  let x = vecmax(v(x1.stp) - v(x1.emp))
  let vce_steering = (vce_steering + x + abs(vce_steering - x)) / 2
  let vce_copy_cascode = vecmax(v(vccb) - v(x1.compp))
  let x = vecmax(v(vccb) - v(x1.compn))
  let vce_copy_cascode = (vce_copy_cascode + x + abs(vce_copy_cascode - x)) / 2
  let vce_copy_steering = vecmax(v(x1.midp) - v(x1.compp))
  let x = vecmax(v(x1.midn) - v(x1.compn))
  let vce_copy_steering = (vce_copy_steering + x + abs(vce_copy_steering - x)) / 2
  echo "vce_pair_v_$case = $&vce_pair"
  echo "vce_cascode_v_$case = $&vce_cascode"
  echo "vce_steering_v_$case = $&vce_steering"
  echo "vce_copy_cascode_v_$case = $&vce_copy_cascode"
  echo "vce_copy_steering_v_$case = $&vce_copy_steering"
  let x = $vcehi
  foreach group vce_pair vce_cascode vce_steering vce_copy_cascode vce_copy_steering
    let x = (x + $group + abs(x - $group)) / 2
  end
  set vcehi = "$&x"
  linearize v(x1.midp) v(x1.midn)
  let vo = v(x1.midp) - v(x1.midn)
  let win = time gt 2e-9
  let nwin = mean(win)
  let w0 = 2 * pi * 2e9
  let c1 = mean(vo * win * cos(w0 * time)) / nwin
  let s1 = mean(vo * win * sin(w0 * time)) / nwin
  let harm = 0
  foreach k 2 3 4 5 6 7
    let ck = mean(vo * win * cos($k * w0 * time)) / nwin
    let sk = mean(vo * win * sin($k * w0 * time)) / nwin
    let harm = harm + ck * ck + sk * sk
  end
  let thd_dbc = 10 * log10(harm / (c1 * c1 + s1 * s1))
  let vout_vppd = 4 * sqrt(c1 * c1 + s1 * s1)
  echo "thd_dbc_$case = $&thd_dbc"
  echo "vout_vppd_$case = $&vout_vppd"
  let next = $step + 1
  set step = "$&next"
  destroy all
end
echo "vce_max_v = $vcehi"
.endc
.end
