faiga ac response and small-signal step response at the top, middle and bottom codes
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0

* ngspice's AC stamps the HBT self-heating with the wrong sign, so measure/ac.py takes group
* delay below 6 GHz from the step response and gain and bandwidth from AC.

* trapezoidal steps for the step response
* The step runs at one fixed 10 ps step with no source breakpoint, so the record is the
* circuit's bilinear image and measure/step.py undoes its frequency warping. A pwl edge
* would force backward-Euler steps at its corners, which no such map describes.
.option method=trap

* 2 mV differential step, tanh edge at 0.51 ns
vsigp srcp edgep dc 0 ac 0.5
vsign srcn edgen dc 0 ac -0.5
bedgep edgep cm v = 0.5m*(1 + tanh((time - 0.51n)/20p))
bedgen edgen cm v = -0.5m*(1 + tanh((time - 0.51n)/20p))

* AC and step both run with the offset loop on, as the macro runs. The loop's corner
* droops the 41 ns record by less than 1%, and measure/step.py carries that droop on
* after the record.
.control
set num_threads=1
save inp inn outp outn
foreach code 31 16 0
  if $code = 31
    set name = top
  end
  if $code = 16
    set name = mid
  end
  if $code = 0
    set name = bottom
  end
  alterparam code=$code

  reset
  ac dec 100 10meg 100g
  let h = (v(outp)-v(outn))/(v(inp)-v(inn))
  wrdata ac_{$name}.txt h

  tran 10p 41n 0 10p
  let vin = v(inp)-v(inn)
  let vo = v(outp)-v(outn)
  wrdata step_{$name}.txt vin vo
end
.endc
.end
