output stage block bench, inside the core at the top code
.include circuits/faiga_core.spice

.option warn=1 method=gear reltol=1e-4
* start at the mirror level, fast_rwcs_hot
.nodeset v(vbn)=0.95

* supply and bias
vcc vcc 0 {vdd}
vsupply vcc vcc_stage 0
vsupply_sp vcc vcc_sp 0
Iref vcc vbn 100u
XMref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u
vcas2 vcas2 0 {vdd-0.40}
vcasi vcasi 0 {vdd-0.40}
Rcas vcasi vcas 100
vctrli vctrli vcasi -0.2
Rctl vctrli vctrl 100

* differential source at the input followers' level
vcm cm 0 {vdd-1.2}
vsp srcp cm dc 0 ac 0.5 sin(0 0 2g)
vsn cm srcn dc 0 ac 0.5 sin(0 0 2g)
Rsp srcp bufp 25
Rsn srcn bufn 25

* stage into the next stage's load
xdut vcc_stage 0 bufp bufn outp outn vcas vctrl vcas2 vbn injp injn faiga_core
XRlp vcc_stage outp 0 rppd w=10u l=1.65u
XRln vcc_stage outn 0 rppd w=10u l=1.65u
XClp outp 0 cap_cmim w=5.12u l=5.12u
XCln outn 0 cap_cmim w=5.12u l=5.12u

* second copy between 50 ohm ports for sdd22
vp1 sp_bufp 0 dc {vdd-1.2} ac 0 portnum 1 z0 50
vp2 sp_bufn 0 dc {vdd-1.2} ac 0 portnum 2 z0 50
vp3 sp_outp 0 dc {vdd} ac 0 portnum 3 z0 50
vp4 sp_outn 0 dc {vdd} ac 0 portnum 4 z0 50
xsp vcc_sp 0 sp_bufp sp_bufn sp_outp sp_outn vcas vctrl vcas2 vbn sp_injp sp_injn faiga_core

.control
set num_threads=1

* operating point
op
let vmid = v(xdut.midp)
let vbase = v(xdut.basep)
let vef = v(xdut.efp)
let vcas_emitter = v(xdut.casp)
let vpair_emitter = v(xdut.emitp)
let vout = v(outp)
let vout_offset = v(outp)-v(outn)
let idd_ma = 1000*i(vsupply)
let ief_ma = 1000*@q.xdut.xqefp.qnpn13g2[ic]
let icas_ma = 1000*@q.xdut.xqcasp.qnpn13g2[ic]
let itail_ma = -1000*(@q.xdut.xqp1.qnpn13g2[ie]+@q.xdut.xqp2.qnpn13g2[ie]+@q.xdut.xqp3.qnpn13g2[ie]+@q.xdut.xqp4.qnpn13g2[ie]+@q.xdut.xqn1.qnpn13g2[ie]+@q.xdut.xqn2.qnpn13g2[ie]+@q.xdut.xqn3.qnpn13g2[ie]+@q.xdut.xqn4.qnpn13g2[ie])
let vce_efp = v(xdut.efcol)-v(xdut.efp)
let vce_efn = v(xdut.efcol)-v(xdut.efn)
let vce_pairp = v(xdut.casn)-v(xdut.emitp)
let vce_pairn = v(xdut.casp)-v(xdut.emitn)
let vce_casp = v(outp)-v(xdut.casp)
let vce_casn = v(outn)-v(xdut.casn)
let vbc_pair = v(xdut.efp)-v(xdut.casn)
echo "vmid = $&vmid"
echo "vbase = $&vbase"
echo "vef = $&vef"
echo "vcas_emitter = $&vcas_emitter"
echo "vpair_emitter = $&vpair_emitter"
echo "vout = $&vout"
echo "vout_offset = $&vout_offset"
echo "idd_ma = $&idd_ma"
echo "ief_ma = $&ief_ma"
echo "icas_ma = $&icas_ma"
echo "itail_ma = $&itail_ma"
echo "vce_efp = $&vce_efp"
echo "vce_efn = $&vce_efn"
echo "vce_pairp = $&vce_pairp"
echo "vce_pairn = $&vce_pairn"
echo "vce_casp = $&vce_casp"
echo "vce_casn = $&vce_casn"
echo "vbc_pair = $&vbc_pair"

* low-frequency sdd22 from two operating points with the heat settled
let vout_sp0 = v(sp_outp)-v(sp_outn)
let port_hi = v(vcc)+0.01
let port_lo = v(vcc)-0.01
let port_mid = v(vcc)
set port_hi = "$&port_hi"
set port_lo = "$&port_lo"
set port_mid = "$&port_mid"
echo "vout_sp = $&v(sp_outp)"
alter vp3 dc = $port_hi
alter vp4 dc = $port_lo
op
let dvout = v(sp_outp)-v(sp_outn)-op1.vout_sp0
let zdiff = dvout/((0.02-dvout)/100)
let sdd22_dc = (zdiff-100)/(zdiff+100)
echo "sdd22_dc = $&sdd22_dc"
alter vp3 dc = $port_mid
alter vp4 dc = $port_mid

* gain, bandwidth, group delay
ac dec 50 10meg 100g
let h = (v(outp)-v(outn))/(v(xdut.midp)-v(xdut.midn))
let gdb = db(h)
let gd = -deriv(cph(h))/(2*pi)
let gsrc = db((v(outp)-v(outn))/(v(srcp)-v(srcn)))
meas ac gain_1g find gdb at=1g
meas ac gain_10m find gdb at=10meg
meas ac gain_src_2g find gsrc at=2g
meas ac gain_peak max gdb from=1g to=100g
let gain_3db = gain_1g-3
meas ac bw when gdb=gain_3db fall=last
meas ac gd_max max gd from=0.3g to=20g
meas ac gd_min min gd from=0.3g to=20g
meas ac gd_max_1g max gd from=1g to=20g
meas ac gd_min_1g min gd from=1g to=20g
let gain_db = gain_1g
let peaking_db = gain_peak-gain_1g
let bw_ghz = bw/1e9
let gd_var_ps = (gd_max-gd_min)*1e12
let gd_var_1g_ps = (gd_max_1g-gd_min_1g)*1e12
let thermal_db = gain_10m-gain_1g
echo "gain_db = $&gain_db"
echo "peaking_db = $&peaking_db"
echo "bw_ghz = $&bw_ghz"
echo "gd_var_ps = $&gd_var_ps"
echo "gd_var_1g_ps = $&gd_var_1g_ps"
echo "thermal_db = $&thermal_db"
let amp_thd = 0.1/(10^(gain_src_2g/20))
let amp_swing = 0.2/(10^(gain_src_2g/20))
set amp_thd = "$&amp_thd"
set amp_swing = "$&amp_swing"
set gain_ac_1g = "$&gain_1g"

* sdd22 of the second copy
sp dec 50 10meg 100g
let sdd22 = (S_3_3-S_3_4-S_4_3+S_4_4)/2
let sdd22_mag = mag(sdd22)
let sdd22_max = vecmax(sdd22_mag)
let sdd22_peak_ghz = vecmax(real(frequency)*(sdd22_mag ge sdd22_max))/1e9
echo "sdd22 = $&sdd22_max"
echo "sdd22_peak_ghz = $&sdd22_peak_ghz"

* thd at 400 mvppd out, 2 ghz
foreach pass 1 2
  alter @vsp[sin] = [ 0 $amp_thd 2e9 ]
  alter @vsn[sin] = [ 0 $amp_thd 2e9 ]
  tran 1p 6n
  linearize v(outp) v(outn)
  let vod = v(outp)-v(outn)
  let t = time[2000,5999]
  let seg = vod[2000,5999]
  let c1 = 2*mean(seg*cos(2*pi*2e9*t))
  let s1 = 2*mean(seg*sin(2*pi*2e9*t))
  let fund = sqrt(c1^2+s1^2)
  let amp_next = $amp_thd*0.2/fund
  set amp_thd = "$&amp_next"
end
let harm = 0
foreach k 2 3 4 5 6 7
  let ck = 2*mean(seg*cos(2*pi*$k*2e9*t))
  let sk = 2*mean(seg*sin(2*pi*$k*2e9*t))
  let harm = harm+ck^2+sk^2
end
let thd_dbc = 10*log10(harm)-20*log10(fund)
let out_vppd = 2*fund
echo "out_vppd = $&out_vppd"
echo "thd_dbc = $&thd_dbc"

* vce at 800 mvppd out
foreach pass 1 2 3
  alter @vsp[sin] = [ 0 $amp_swing 2e9 ]
  alter @vsn[sin] = [ 0 $amp_swing 2e9 ]
  tran 1p 3n
  let vce_ef = vecmax(v(xdut.efcol)-v(xdut.efp))
  let vce_pair = vecmax(v(xdut.casn)-v(xdut.emitp))
  let vce_cas = vecmax(v(outp)-v(xdut.casp))
  let vce_efn = vecmax(v(xdut.efcol)-v(xdut.efn))
  let vce_pairn = vecmax(v(xdut.casp)-v(xdut.emitn))
  let vce_casn = vecmax(v(outn)-v(xdut.casn))
  if vce_efn > vce_ef
    let vce_ef = vce_efn
  end
  if vce_pairn > vce_pair
    let vce_pair = vce_pairn
  end
  if vce_casn > vce_cas
    let vce_cas = vce_casn
  end
  let vod = v(outp)-v(outn)
  meas tran vod_max max vod from=1n to=3n
  meas tran vod_min min vod from=1n to=3n
  let swing_vppd = vod_max-vod_min
  let amp_next = $amp_swing*0.8/swing_vppd
  set amp_swing = "$&amp_next"
end
let vce_max_v = vce_ef
if vce_pair > vce_max_v
  let vce_max_v = vce_pair
end
if vce_cas > vce_max_v
  let vce_max_v = vce_cas
end
echo "swing_vppd = $&swing_vppd"
echo "vce_max_ef_v = $&vce_ef"
echo "vce_max_pair_v = $&vce_pair"
echo "vce_max_cas_v = $&vce_cas"
echo "vce_max_v = $&vce_max_v"

* vce with the pair fully switched
alter @vsp[sin] = [ 0 0.35 2e9 ]
alter @vsn[sin] = [ 0 0.35 2e9 ]
tran 1p 3n
let vce_ef = vecmax(v(xdut.efcol)-v(xdut.efp))
let vce_pair = vecmax(v(xdut.casn)-v(xdut.emitp))
let vce_cas = vecmax(v(outp)-v(xdut.casp))
let vce_efn = vecmax(v(xdut.efcol)-v(xdut.efn))
let vce_pairn = vecmax(v(xdut.casp)-v(xdut.emitn))
let vce_casn = vecmax(v(outn)-v(xdut.casn))
if vce_efn > vce_ef
  let vce_ef = vce_efn
end
if vce_pairn > vce_pair
  let vce_pair = vce_pairn
end
if vce_casn > vce_cas
  let vce_cas = vce_casn
end
let vce_max_full_v = vce_ef
if vce_pair > vce_max_full_v
  let vce_max_full_v = vce_pair
end
if vce_cas > vce_max_full_v
  let vce_max_full_v = vce_cas
end
let swing_full_vppd = vecmax(v(outp)-v(outn))-vecmin(v(outp)-v(outn))
echo "swing_full_vppd = $&swing_full_vppd"
echo "vce_max_full_ef_v = $&vce_ef"
echo "vce_max_full_pair_v = $&vce_pair"
echo "vce_max_full_cas_v = $&vce_cas"
echo "vce_max_full_v = $&vce_max_full_v"

* thermal term from a slow transient, the ac thermal response disagrees with it
alter @vsp[sin] = [ 0 1m 2e6 ]
alter @vsn[sin] = [ 0 1m 2e6 ]
tran 1n 2u
linearize v(outp) v(outn) v(xdut.midp) v(xdut.midn)
let t = time[1000,1999]
let vo = v(outp)-v(outn)
let vi = v(xdut.midp)-v(xdut.midn)
let co = 2*mean(vo[1000,1999]*cos(2*pi*2e6*t))
let so = 2*mean(vo[1000,1999]*sin(2*pi*2e6*t))
let ci = 2*mean(vi[1000,1999]*cos(2*pi*2e6*t))
let si = 2*mean(vi[1000,1999]*sin(2*pi*2e6*t))
let thermal_tran_db = 10*log10((co^2+so^2)/(ci^2+si^2))-$gain_ac_1g
echo "thermal_tran_db = $&thermal_tran_db"
.endc
.end
