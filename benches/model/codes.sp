faiga model bench, control difference, common mode and output noise at every code
.include blocks.spice

.control
set num_threads=1
save inp inn bufp bufn outp outn vctrl vcas
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
foreach code $codes
  alterparam code=$code
  reset
  op
  let difference = v(vctrl)-v(vcas)
  let level = (v(outp)+v(outn))/2
  echo "code $code difference $&difference level $&level"
  noise v(outp,outn) vsigp lin 3 9.9g 10.1g
  setplot previous
  set file = noise_{$code}.txt
  wrdata $file onoise_spectrum
end
.endc
.end
