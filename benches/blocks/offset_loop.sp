offset loop block bench, the loop on the macro at one corner
.include circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31 vin=0.02 vstep=0 legbias=1

* input offset and step at the source
vpd pd 0 0
vsigp srcp cm dc {vin/2} ac 0.5 pwl(0 {vin/2} 2u {vin/2} 2.001u {(vin+vstep)/2})
vsign srcn cm dc {-vin/2} ac -0.5 pwl(0 {-vin/2} 2u {-vin/2} 2.001u {-(vin+vstep)/2})

* a second loop block alone, its outputs driven, for the load of the sense legs
vlegp legp 0 dc {vdd-0.3} ac 1
vlegn legn 0 dc {vdd-0.3}
vlegbias legvbn 0 {legbias}
vlegocen legocen 0 0
vlegpd legpd 0 0
vleginjp leginjp 0 2
vleginjn leginjn 0 2
xlegs vcc 0 legp legn legocen legpd legvbn leginjp leginjn faiga_offset

.control
set num_threads=1

foreach code 31 16 0
  alterparam code=$code

  * dc offset under a 20 mV input offset, loop open and closed
  alterparam vin=0.02
  alterparam loop=0
  reset
  op
  let open = (v(outp) - v(outn)) * 1000
  set open = "$&open"
  let low = v(xdut.xcore.midp) - v(xdut.vcas)
  let other = v(xdut.xcore.midn) - v(xdut.vcas)
  let vcb = (low + other - abs(low - other)) / 2
  set vcbopen = "$&vcb"
  let idle = abs(@n.xdut.xoffset.xmcp.nsg13_hv_nmos[ids]) + abs(@n.xdut.xoffset.xmcn.nsg13_hv_nmos[ids])
  let idle = idle * 1e6
  set idle = "$&idle"
  alterparam loop=1
  reset
  op
  let legbias = v(xdut.vbn)
  set legbias = "$&legbias"
  let closed = (v(outp) - v(outn)) * 1000
  let correction = (@n.xdut.xoffset.xmcp.nsg13_hv_nmos[ids] - @n.xdut.xoffset.xmcn.nsg13_hv_nmos[ids]) * 1000
  let per_ma = ($open - closed) / correction
  echo "open_mv_$code = $open"
  echo "off_current_ua_$code = $idle"
  echo "closed_mv_$code = $&closed"
  echo "correction_ma_$code = $&correction"
  echo "out_mv_per_ma_$code = $&per_ma"
  set per_ma = "$&per_ma"

  * cascode headroom, which the pair's common-mode current takes from midp and midn
  let low = v(xdut.xcore.midp) - v(xdut.vcas)
  let other = v(xdut.xcore.midn) - v(xdut.vcas)
  let vcb = (low + other - abs(low - other)) / 2
  echo "cascode_vcb_open_v_$code = $vcbopen"
  echo "cascode_vcb_closed_v_$code = $&vcb"

  * loop gain
  * The loop gain is taken as the return ratio of the correction pair, which ocen low nulls,
  * so T = H(ocen low) / H(ocen high) - 1 from the input to the output. The sense legs read
  * the output itself, so the gain of the closed loop tends to zero as T grows.
  * AC carries the HBT thermal error (the inverted sign of self-heating) in both runs. At
  * the crossover, far below the 30 MHz thermal pole, it moves the loop gain by up to 16%
  * and its phase by less than 1 degree.
  alterparam vin=0
  alterparam loop=0
  reset
  ac dec 20 100 100meg
  let hopen = v(outp) - v(outn)
  set openplot = $curplot
  alterparam loop=1
  reset
  ac dec 20 100 100meg
  let t = {$openplot}.hopen / (v(outp) - v(outn)) - 1
  let tdb = db(t)
  let tphase = 180 / pi * cph(t)
  meas ac crossover when tdb=0 fall=1
  meas ac phase find tphase when tdb=0 fall=1
  let margin = 180 + phase
  let crossover_khz = crossover / 1000
  echo "crossover_khz_$code = $&crossover_khz"
  echo "phase_margin_deg_$code = $&margin"

  * high-pass corner from the decay after a dc step at the input
  * The corner comes from a transient because AC gets the HBT self-heating wrong at these
  * frequencies. The step is sized for about 20 mV at the output, inside the integrator's linear range.
  * The decay is read from 0.2 us after the step, past the amplifier's own settling and
  * thermal tail, and gives the time constant of the loop's single pole.
  let size = abs(0.4 / $open)
  alterparam vstep = $&size
  reset
  save outp outn
  tran 20n 62u 0 50n
  let vo = v(outp) - v(outn)
  meas tran base find vo at=1.9u
  meas tran start find vo at=2.2u
  let jump = start - base
  let target = base + jump / exp(1)
  if jump > 0
    meas tran decay when vo=target fall=1 from=2.2u
  else
    meas tran decay when vo=target rise=1 from=2.2u
  end
  let corner_khz = 1 / (2 * pi * (decay - 2.2e-6)) / 1000
  let jump_mv = jump * 1000
  echo "step_out_mv_$code = $&jump_mv"
  echo "corner_khz_$code = $&corner_khz"
  alterparam vstep = 0
  destroy all
end

* correction range
* An input offset of 150 mV drives the loop to its limit at the top code. The range is the
* difference of the pair's drain currents there, and range_out_mv the output offset it
* cancels at the bottom code's output per mA (the three codes agree within 2%).
alterparam code=31
alterparam loop=1
foreach sign 1 -1
  let offset = 0.15 * $sign
  alterparam vin = $&offset
  reset
  op
  let correction = (@n.xdut.xoffset.xmcp.nsg13_hv_nmos[ids] - @n.xdut.xoffset.xmcn.nsg13_hv_nmos[ids]) * 1000
  let cancelled = correction * $per_ma
  if $sign = 1
    echo "range_pos_ma = $&correction"
    echo "range_out_mv = $&cancelled"
  else
    echo "range_neg_ma = $&correction"
  end
end

* headroom at an open offset of 360 mV at the middle code, the 3 sigma of its mismatch
* The drains of the correction pair and of the input pair must stay clear of their
* sources there, because these devices leave saturation first as the correction grows.
alterparam code=16
alterparam vin=0.02
alterparam loop=0
reset
op
let scale = 0.36 / abs(v(outp) - v(outn))
set scale = "$&scale"
alterparam loop=1
foreach sign 1 -1
  let offset = 0.02 * $scale * $sign
  alterparam vin = $&offset
  reset
  op
  let closed = (v(outp) - v(outn)) * 1000
  let low = v(xdut.injp) - v(xdut.xoffset.cortail)
  let other = v(xdut.injn) - v(xdut.xoffset.cortail)
  let vds_correction = (low + other - abs(low - other)) / 2
  let low = v(xdut.xoffset.holdp) - v(xdut.xoffset.istail)
  let other = v(xdut.xoffset.holdn) - v(xdut.xoffset.istail)
  let vds_input = (low + other - abs(low - other)) / 2
  if $sign = 1
    echo "closed_360_pos_mv = $&closed"
    echo "vds_correction_pos_v = $&vds_correction"
    echo "vds_input_pos_v = $&vds_input"
  else
    echo "closed_360_neg_mv = $&closed"
    echo "vds_correction_neg_v = $&vds_correction"
    echo "vds_input_neg_v = $&vds_input"
  end
end

* sense legs, on the second block biased from the macro's vbn
* The load on each output is read from the current into the leg at 10 and 20 GHz,
* and the leg's pole from the input pair's gate against the output. The block has no HBT,
* so AC holds here below 1 GHz.
alterparam legbias = $legbias
delete all
save legp xlegs.sensep vlegp#branch
reset
op
let leg_ua = @n.xlegs.xmshp.nsg13_hv_nmos[ids] * 1e6
echo "leg_current_ua = $&leg_ua"
ac lin 11 10g 20g
let leg_ff = imag(-i(vlegp)) / (2 * pi * frequency) * 1e15
meas ac leg_cap_10g find leg_ff at=10g
meas ac leg_cap_20g find leg_ff at=20g
echo "leg_cap_10g_ff = $&leg_cap_10g"
echo "leg_cap_20g_ff = $&leg_cap_20g"
ac dec 50 1meg 10g
let sense = db(v(xlegs.sensep) / v(legp))
meas ac leg_pole when sense=-3
let leg_pole_mhz = leg_pole / 1e6
echo "leg_pole_mhz = $&leg_pole_mhz"
.endc
.end
