faiga high-pass corner of the offset loop at the top, middle and bottom codes
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31 step=10m
vpd pd 0 0

* dc step at the input, no signal
* About 100 mV at the output at every code, so the decay stands well above the solver's tolerance.
vsigp srcp cm pwl(0 0 100n 0 100.1n {step/2})
vsign srcn cm pwl(0 0 100n 0 100.1n {-step/2})

.control
set num_threads=1
save outp outn

* the transient, not ac, because ac gets the hbt self-heating wrong below 1 ghz
foreach code 31 16 0
  alterparam code=$code
  if $code = 0
    alterparam step=100m
  else
    alterparam step=10m
  end
  reset
  tran 5n 4u 0 20n
  let vo = v(outp)-v(outn)
  if $code = 31
    wrdata highpass_top.txt vo
  end
  if $code = 16
    wrdata highpass_mid.txt vo
  end
  if $code = 0
    wrdata highpass_bottom.txt vo
  end
end
.endc
.end
