faiga model bench, input buffer and core against the control difference
.include blocks.spice

.control
set num_threads=1
save inp inn bufp bufn outp outn vctrl vcas

* code 0 and the sink swept; one dc sweep gives every point's difference,
* and the sink is altered rather than reparsed for each ac
alterparam code=0
reset
dc isweep -0.25m 4.95m 0.2m
let difference = v(vctrl)-v(vcas)
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let value = difference[$point]
  echo "point $point difference $&value"
end
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let current = $point*200e-6-0.25e-3
  alter isweep dc = $&current
  ac dec 20 1g 80g
  let vin = v(inp)-v(inn)
  let vbuf = v(bufp)-v(bufn)
  let vout = v(outp)-v(outn)
  set file = ac_{$point}.txt
  wrdata $file vin vbuf vout
end
.endc
.end
