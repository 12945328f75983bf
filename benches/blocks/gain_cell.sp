gain cell block bench
.include circuits/faiga_gain_cell.spice

.param dv=-0.2 vid=0.22 fin=2g
.option warn=1

* supply and sink reference
Vdd vcc 0 {vdd}
Vsup vcc vccb 0
Iref vcc vbn 100u
XMref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u

* differential drive from low-impedance followers
Vcm cm 0 {vdd-0.3-0.9}
Vp sp cm dc 0 ac 0.5 sin(0 {vid/4} {fin})
Vn sn cm dc 0 ac 0.5 180 sin(0 {-vid/4} {fin})
Rsp sp bufp 25
Rsn sn bufn 25

* cascode and control bases
Vcasi vcasi 0 {vdd-0.40}
Rcas vcasi vcas 100
Vctl vctrli vcasi {dv}
Rctl vctrli vctrl 100

X1 vccb 0 bufp bufn midp midn vcas vctrl vbn faiga_gain_cell

* output stage input
Clp midp 0 25f
Cln midn 0 25f

.control
set num_threads=1

* dc levels at full gain
op
let dc_bufp_v = v(bufp)
let dc_emitter_v = v(x1.emp)
let dc_midp_v = v(midp)
let dc_out_drop_v = v(vccb) - v(midp)
let dc_tail_vds_v = v(x1.tail)
let dc_comp_vds_v = v(x1.comp)
let i_load_ma = (v(vccb) - v(midp)) / 50 * 1e3
let i_supply_ma = i(vsup) * 1e3
echo "dc_bufp_v = $&dc_bufp_v"
echo "dc_emitter_v = $&dc_emitter_v"
echo "dc_midp_v = $&dc_midp_v"
echo "dc_out_drop_v = $&dc_out_drop_v"
echo "dc_tail_vds_v = $&dc_tail_vds_v"
echo "dc_comp_vds_v = $&dc_comp_vds_v"
echo "i_load_ma = $&i_load_ma"
echo "i_supply_ma = $&i_supply_ma"
let i_tail_ma = @n.x1.xmt.nsg13_hv_nmos[ids] * 1e3
let i_comp_ma = @n.x1.xmc.nsg13_hv_nmos[ids] * 1e3
echo "i_tail_ma = $&i_tail_ma"
echo "i_comp_ma = $&i_comp_ma"

* base currents from the control rails
foreach point m200 p060
  if $point eq m200
    alterparam dv = -0.2
  else
    alterparam dv = 0.06
  end
  reset
  op
  let ib_vcas_ua = (v(vcasi) - v(vcas)) / 100 * 1e6
  let ib_vctrl_ua = (v(vctrli) - v(vctrl)) / 100 * 1e6
  echo "ib_vcas_$point = $&ib_vcas_ua"
  echo "ib_vctrl_$point = $&ib_vctrl_ua"
end

* gain law, common mode, bandwidth and group delay over dv
set step = 0
foreach point m200 m190 m180 m170 m160 m150 m140 m130 m120 m110 m100 m090 m080 m070 m060 m050 m040 m030 m020 m010 000 p010 p020 p030 p040 p050 p060 p070 p080 p090 p100
  let dvv = -0.2 + 0.01 * $step
  alterparam dv = $&dvv
  reset
  op
  let cmv = (v(midp) + v(midn)) / 2
  echo "cm_$point = $&cmv"
  ac dec 50 10meg 200g
  let h = (v(midp) - v(midn)) / (v(bufp) - v(bufn))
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
  let lfstep = g10m - g1g
  let bw_ghz = bwf / 1e9
  let gdvar_ps = (gdmax - gdmin) * 1e12
  let peak_db = gpk - g1g
  echo "g_$point = $&g1g"
  echo "lf_step_$point = $&lfstep"
  echo "bw_ghz_$point = $&bw_ghz"
  echo "gd_var_ps_$point = $&gdvar_ps"
  echo "peak_db_$point = $&peak_db"
  let next = $step + 1
  set step = "$&next"
  destroy all
end
.endc
.end
