input buffer testbench with gain-cell load
.include circuits/faiga_input_buffer.spice

.option warn=1

* supply and bias
Vdd vcc 0 {vdd}
Vsup vcc vccb 0
Iref vcc vbn 100u
XMref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u

* source, 50 ohm per side, largest input 0.76 Vppd at the pins
Vcm cm 0 {vdd-0.3}
Vp sp cm dc 0 ac 1 sin(0 0.38 2g)
En sn cm sp cm -1
Rsp sp inp 50 noisy=0
Rsn sn inn 50 noisy=0

X1 vccb 0 inp inn bufp bufn vbn faiga_input_buffer

* gain-cell pair input
Clp bufp 0 30f
Cln bufn 0 30f

.control
set num_threads=1

* dc levels
op
let v_bufp = v(bufp)
let v_bufn = v(bufn)
let v_vbn = v(vbn)
let vce_p = v(vccb) - v(bufp)
let vce_n = v(vccb) - v(bufn)
let i_supply_ma = i(vsup) * 1e3
echo "dc_bufp_v = $&v_bufp"
echo "dc_bufn_v = $&v_bufn"
echo "dc_vbn_v = $&v_vbn"
echo "vce_qp1_v = $&vce_p"
echo "vce_qp2_v = $&vce_p"
echo "vce_qn1_v = $&vce_n"
echo "vce_qn2_v = $&vce_n"
echo "i_supply_ma = $&i_supply_ma"

* gain, bandwidth, input match
ac dec 50 10meg 300g
let hpin = (v(bufp) - v(bufn)) / (v(inp) - v(inn))
let hemf = (v(bufp) - v(bufn)) / (2 * (v(sp) - v(cm)))
let gdb = db(hpin)
let hemf_mag = mag(hemf)
let hpin_mag = mag(hpin)
let idiff = (v(sp) - v(inp)) / 50
let zin = (v(inp) - v(inn)) / idiff
let zin_re = real(zin)
let s11dd = db((zin - 100) / (zin + 100))
let gd = -deriv(cph(hpin)) / (2 * pi)
meas ac gain_db find gdb at=1e9
let bw = 0
let target = gain_db - 3
meas ac bw when gdb=target fall=1
meas ac gmax max gdb from=1e9 to=300e9
let bw_ghz = bw / 1e9
let peaking_db = gmax - gain_db
meas ac gain_lf_db find gdb at=10e6
meas ac zin_100meg find zin_re at=100e6
meas ac sdd11_1g find s11dd at=1e9
meas ac sdd11_10g find s11dd at=10e9
meas ac sdd11_25g find s11dd at=25e9
meas ac gdmax max gd from=0.3e9 to=20e9
meas ac gdmin min gd from=0.3e9 to=20e9
meas ac hpin_10g find hpin_mag at=10e9
meas ac hemf_10g find hemf_mag at=10e9
let gd_var_ps = (gdmax - gdmin) * 1e12
echo "gain_db = $&gain_db"
echo "gain_10meg_db = $&gain_lf_db"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "zin_diff_ohm = $&zin_100meg"
echo "sdd11_1g_db = $&sdd11_1g"
echo "sdd11_10g_db = $&sdd11_10g"
echo "sdd11_25g_db = $&sdd11_25g"
echo "gd_var_ps = $&gd_var_ps"

* output noise
noise v(bufp,bufn) vp dec 20 1g 20g
setplot noise1
let noise_freq_ghz = real(frequency[20]) / 1e9
let noise_out_nv = onoise_spectrum[20] * 1e9
let noise_pins_nv = noise_out_nv / ac1.hpin_10g
let noise_emf_nv = noise_out_nv / ac1.hemf_10g
echo "noise_freq_ghz = $&noise_freq_ghz"
echo "noise_out_10g_nv = $&noise_out_nv"
echo "noise_in_pins_10g_nv = $&noise_pins_nv"
echo "noise_in_emf_10g_nv = $&noise_emf_nv"

* swing at 2 GHz
tran 1p 6n
let vcep = v(vccb) - v(bufp)
let vcen = v(vccb) - v(bufn)
let vin_diff = v(inp) - v(inn)
meas tran vcep_max max vcep from=1n to=6n
meas tran vcen_max max vcen from=1n to=6n
meas tran vin_hi max vin_diff from=1n to=6n
meas tran vin_lo min vin_diff from=1n to=6n
let vce_max_v = vcep_max
if vcen_max > vcep_max
  let vce_max_v = vcen_max
end
let vin_ppd = vin_hi - vin_lo
echo "vin_ppd_v = $&vin_ppd"
echo "vce_max_v = $&vce_max_v"
.endc

.end
