faiga model bench, the whole macro at every code for comparison
.include ../../circuits/faiga.spice
.include ../rig.spice
.include ../code.spice
.param code=0
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac -0.5

.control
set num_threads=1
save inp inn outp outn

* gain at every code, each from its own operating point
* Altering the pins in place left the closed offset loop without an operating point
* at fast_cold, so every code is reparsed.
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach code $codes
  alterparam code=$code
  reset
  ac lin 1 1g 1g
  let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  echo "code $code gain $&gain"
end

* output noise at the ends, each from its own operating point
set noise_codes = ( 0 31 )
foreach code $noise_codes
  alterparam code=$code
  reset
  noise v(outp,outn) vsigp lin 3 9.9g 10.1g
  setplot previous
  set file = noise_macro_{$code}.txt
  wrdata $file onoise_spectrum
end
.endc
.end
