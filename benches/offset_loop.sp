faiga output offset at the top, middle and bottom codes, offset loop open and closed
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0
vsigp srcp cm 0
vsign srcn cm 0

* plain newton gives up after 100 iterations here and gmin stepping takes over;
* the 500 of the project's options are for the model bench's macro deck at fast_hot
.control
set num_threads=1
foreach loop 0 1
  foreach code 31 16 0
    alterparam loop=$loop
    alterparam code=$code
    reset
    option itl1=100
    op
    let vos = (v(outp)-v(outn))*1000
    if $loop = 0
      echo "open_$code = $&vos"
    else
      echo "closed_$code = $&vos"
    end
  end
end
.endc
.end
