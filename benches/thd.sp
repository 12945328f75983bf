faiga harmonic distortion at 400 mVppd output, 2 GHz
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31 amp=0.05
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5 sin(0 {amp/2} 2g)
vsign srcn cm dc 0 ac -0.5 sin(0 {-amp/2} 2g)

.control
set num_threads=1
save outp outn

* amplitude from the small-signal gain, then one correction from a coarse transient
foreach code 31 16 0
  alterparam code=$code
  reset
  ac lin 3 1.99g 2.01g
  let first = 0.4/mag(v(outp)-v(outn))/2
  let first1 = first[1]
  set amplitude = $&first1
  alterparam amp=$amplitude
  reset
  tran 4p 4n 0 4p
  let vo = v(outp)-v(outn)
  meas tran vhigh max vo from=2n to=4n
  meas tran vlow min vo from=2n to=4n
  let next = $amplitude*0.4/(vhigh-vlow)
  set amplitude = $&next
  alterparam amp=$amplitude
  reset
  tran 4p 6n 0 4p
  let vo = v(outp)-v(outn)
  if $code = 31
    wrdata thd_top.txt vo
  end
  if $code = 16
    wrdata thd_mid.txt vo
  end
  if $code = 0
    wrdata thd_bottom.txt vo
  end
  echo "emf_amplitude_$code = $amplitude"
end
.endc
.end
