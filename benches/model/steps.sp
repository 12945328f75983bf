faiga model bench, thermal tail from small steps at four sweep points
.include blocks.spice

.control
set num_threads=1
save inp inn outp outn
alterparam code=0
alterparam step=2m
foreach point 1 6 12 18
  let current = $point*200e-6-0.25e-3
  alterparam isweep=$&current
  reset
  tran 40p 25n 0 40p
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  set file = step_{$point}.txt
  wrdata $file vin vout
end
.endc
.end
