.subckt faiga_gain_cell vcc gnd bufp bufn midp midn vcas vctrl vbn

* pair
XQ1a emn bufp degp gnd npn13G2 Nx=10    ; 3.5 mA per device, two per side for noise
XQ1b emn bufp degp gnd npn13G2 Nx=10
XQ2a emp bufn degn gnd npn13G2 Nx=10
XQ2b emp bufn degn gnd npn13G2 Nx=10

* degeneration
XREp degp tail gnd rppd w=12u l=0.75u    ; 22 ohm with end resistance
XREn degn tail gnd rppd w=12u l=0.75u
XCEp degp tail cap_cmim w=8.2u l=8.2u    ; 100 fF peaking zero
XCEn degn tail cap_cmim w=8.2u l=8.2u

* tail sink
XMt tail vbn gnd gnd sg13_hv_nmos w=690u l=0.5u ng=70    ; 14 mA at 1.1 V vds

* cascodes
XQ3 midn vcas emn gnd npn13G2 Nx=10    ; 7 mA at full gain
XQ4 midp vcas emp gnd npn13G2 Nx=10

* steering devices
XQ5a vcc vctrl emn gnd npn13G2 Nx=10    ; three times the cascode area
XQ5b vcc vctrl emn gnd npn13G2 Nx=10
XQ5c vcc vctrl emn gnd npn13G2 Nx=10
XQ6a vcc vctrl emp gnd npn13G2 Nx=10
XQ6b vcc vctrl emp gnd npn13G2 Nx=10
XQ6c vcc vctrl emp gnd npn13G2 Nx=10

* loads
XRLp vcc midp gnd rppd w=10u l=1.66u    ; 50 ohm with end resistance
XRLn vcc midn gnd rppd w=10u l=1.66u

* common-mode compensation
XQ7 vcc vcas comp gnd npn13G2 Nx=6    ; same 1:3 ratio as the main steering
XQ8 midp vctrl comp gnd npn13G2 Nx=9    ; under 15 fF on the output
XQ9 midn vctrl comp gnd npn13G2 Nx=9
XMc comp vbn gnd gnd sg13_hv_nmos w=675u l=0.5u ng=68    ; 14 mA at 2 V vds

* wire loads
XCWep emp gnd cparasitic c=5f
XCWen emn gnd cparasitic c=5f
XCWdp degp gnd cparasitic c=3f
XCWdn degn gnd cparasitic c=3f
XCWt tail gnd cparasitic c=5f
XCWc comp gnd cparasitic c=5f
XCWop midp gnd cparasitic c=5f
XCWon midn gnd cparasitic c=5f

.ends faiga_gain_cell
