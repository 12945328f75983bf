macro bandwidth with the core's wire budget as capacitors
.include circuits/faiga.spice
.include benches/rig.spice
.include benches/code.spice
.param code=31
.option method=gear reltol=1e-4
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac -0.5

* budget to ground
Cmidp xdut.xcore.midp 0 16f
Cmidn xdut.xcore.midn 0 16f
Coutp outp 0 10f
Coutn outn 0 10f
Cefp xdut.xcore.efp 0 10f
Cefn xdut.xcore.efn 0 10f
Cemp xdut.xcore.emp 0 10f
Cemn xdut.xcore.emn 0 10f

* budget between opposite nets
Cxmid xdut.xcore.midp xdut.xcore.midn 0.5f
Cxout outp outn 0.5f
Cxef xdut.xcore.efp xdut.xcore.efn 0.5f
Cxem xdut.xcore.emp xdut.xcore.emn 0.5f

.control
set num_threads=1
foreach code 31 16 0
  alterparam code=$code
  reset
  ac dec 100 100meg 100g
  let g = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  meas ac g1 find g at=1g
  let level = g1-3
  meas ac bw when g=level fall=last
  let bw_ghz = bw/1e9
  echo "bw_code{$code}_ghz = $&bw_ghz"
  destroy all
end
.endc
.end
