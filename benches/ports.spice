* supply and bench reference
vcc vcc 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 100u

* 50 ohm source per side, noiseless so .noise excludes it
vcm cm 0 {vdd-0.3}
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0

* next stage load
XRLp vcc outp 0 rppd w=8u l=1.27u
XRLn vcc outn 0 rppd w=8u l=1.27u
XCLp outp 0 cap_cmim w=5.1u l=5.1u
XCLn outn 0 cap_cmim w=5.1u l=5.1u
