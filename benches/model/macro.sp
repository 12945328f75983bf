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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  ac lin 1 1g 1g
  let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  echo "code $code gain $&gain"
  if $code = 0
    noise v(outp,outn) vsigp dec 10 1g 100g
    setplot previous
    wrdata noise_macro_0.txt onoise_spectrum
  end
  if $code = 31
    noise v(outp,outn) vsigp dec 10 1g 100g
    setplot previous
    wrdata noise_macro_31.txt onoise_spectrum
  end
end
.endc
.end
