.subckt faiga_input_buffer vcc gnd inp inn bufp bufn vbn

* termination
XRtp inp ctap gnd rppd w=8u l=1.27u       ; 50 ohm at tt with end resistance
XRtn inn ctap gnd rppd w=8u l=1.27u       ; 50 ohm at tt with end resistance
XCtap ctap gnd cap_cmim w=14u l=14u       ; 290 fF, no dc path through the termination

* followers
XQp1 vcc inp bufp gnd npn13G2 Nx=10
XQp2 vcc inp bufp gnd npn13G2 Nx=10
XQn1 vcc inn bufn gnd npn13G2 Nx=10
XQn2 vcc inn bufn gnd npn13G2 Nx=10

* follower sinks
XMsp bufp vbn gnd gnd sg13_hv_nmos w=142u l=0.5u ng=15   ; 3 mA per side, 15% above ratio at this vds
XMsn bufn vbn gnd gnd sg13_hv_nmos w=142u l=0.5u ng=15   ; 3 mA per side, 15% above ratio at this vds

* wire load
XCWp bufp gnd cparasitic c=5f
XCWn bufn gnd cparasitic c=5f

.ends faiga_input_buffer
