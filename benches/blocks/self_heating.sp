self-heating of one npn13G2 in dc, transient and ac
* One Nx = 10 common-emitter stage at 5 mA and 1.5 V Vce. ngspice 45's AC
* stamps the VBIC thermal feedback with the wrong sign, so its gain at 10 kHz
* differs from the DC and transient gains with self-heating on and agrees with
* them with it off (selft = 0).

.param vbe=0.85 selft=1 vin=0

Vcc vcc 0 3.3
RL vcc c 360
Vb b 0 dc {vbe} ac 1 sin({vbe} {vin} 10k)
XQ c b 0 0 npn13G2 Nx=10 selft={selft}

.control
set num_threads=1

foreach heating 1 0
  alterparam selft = $heating
  alterparam vin = 0

  * base voltage for 5 mA by secant steps on ln(ic)
  set vbe_old = 0.84
  alterparam vbe = $vbe_old
  reset
  op
  let lic = ln((3.3 - v(c)) / 360)
  set lic_old = "$&lic"
  set vbe_set = 0.86
  foreach pass 1 2 3 4 5 6
    alterparam vbe = $vbe_set
    reset
    op
    let lic = ln((3.3 - v(c)) / 360)
    let next = $vbe_set + (ln(5e-3) - lic) * ($vbe_set - $vbe_old) / (lic - $lic_old)
    set vbe_old = $vbe_set
    set lic_old = "$&lic"
    set vbe_set = "$&next"
  end
  alterparam vbe = $vbe_set
  reset
  op
  let ic_ma = (3.3 - v(c)) / 360 * 1e3
  let vce = v(c)
  let rise_k = v(xq.t)
  echo "ic_ma_selft$heating = $&ic_ma"
  echo "vce_v_selft$heating = $&vce"
  echo "rise_k_selft$heating = $&rise_k"

  * dc from two operating points 0.2 mV apart
  let vbe_low = $vbe_set - 1e-4
  let vbe_high = $vbe_set + 1e-4
  set vbe_low = "$&vbe_low"
  set vbe_high = "$&vbe_high"
  alterparam vbe = $vbe_low
  reset
  op
  let vc = v(c)
  set vc_low = "$&vc"
  alterparam vbe = $vbe_high
  reset
  op
  let dc_gain = ($vc_low - v(c)) / 2e-4
  echo "dc_gain_selft$heating = $&dc_gain"

  * ac at 10 khz
  alterparam vbe = $vbe_set
  reset
  ac lin 1 10k 10k
  let ac_gain = mag(v(c))
  echo "ac_gain_10k_selft$heating = $&ac_gain"

  * transient at 10 khz, 1 mV amplitude, over the second of two periods
  alterparam vin = 1e-3
  reset
  tran 100n 200u 0 100n
  linearize v(c)
  let win = (time ge 100u) * (time lt 199.99u)
  let nwin = mean(win)
  let vc = v(c) - mean(v(c) * win) / nwin
  let w = 2 * pi * 10e3
  let cosine = mean(vc * win * cos(w * time)) / nwin
  let sine = mean(vc * win * sin(w * time)) / nwin
  let tran_gain = 2 * sqrt(cosine * cosine + sine * sine) / 1e-3
  echo "tran_gain_10k_selft$heating = $&tran_gain"
  destroy all
end
.endc
.end
