faiga model bench, wake-up at code 0 with a 1 GHz tone
.include blocks.spice

.control
set num_threads=1
save outp outn
alterparam code=0
reset
op
let hold = (v(xoffset.holdp)+v(xoffset.holdn))/2
alterparam hold=$&hold
alterparam asleep=1
alterparam amp=0.4
reset
tran 40p 115n 0 40p
let vout = v(outp)-v(outn)
let level = (v(outp)+v(outn))/2
wrdata wakeup.txt vout level
.endc
.end
