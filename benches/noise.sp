faiga input-referred noise at the top code
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0
vsigp srcp cm dc 0 ac 1
vsign srcn cm dc 0 ac 0

.control
set num_threads=1
ac lin 3 9.99g 10.01g
let pin_gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let pin_gain_10g = pin_gain[1]

* dec 10 from 1 GHz puts point 10 at 10 GHz
noise v(outp,outn) vsigp dec 10 1g 100g
setplot noise1
let f_10g = frequency[10]
let vn_in_nv = inoise_spectrum[10]*1e9
let vn_pin_nv = onoise_spectrum[10]/ac1.pin_gain_10g*1e9
echo "noise_point_hz = $&f_10g"
echo "vn_in_nv = $&vn_in_nv"
echo "vn_pin_nv = $&vn_pin_nv"

* spectra for the datasheet, output then source-referred input
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
