.subckt faiga_gain_cell vcc gnd bufp bufn midp midn vcas vctrl vbn

* pair
XQ1a emn bufp degp gnd npn13G2 Nx=10    ; 3.5 mA per device, two per side for noise
XQ1b emn bufp degp gnd npn13G2 Nx=10
XQ2a emp bufn degn gnd npn13G2 Nx=10
XQ2b emp bufn degn gnd npn13G2 Nx=10

* degeneration
XREp degp tail gnd rppd w=14u l=0.75u    ; 19 ohm with end resistance, noise against linearity
XREn degn tail gnd rppd w=14u l=0.75u
XCEp degp tail cap_cmim w=12.5u l=12.5u    ; 235 fF, zero near 36 GHz
XCEn degn tail cap_cmim w=12.5u l=12.5u

* tail sink
XMt tail vbn gnd gnd sg13_hv_nmos w=740u l=0.5u ng=74    ; 14 mA at 1.1 V vds

* cascodes
XQ3 midn vcas emn gnd npn13G2 Nx=10    ; 7 mA at full gain
XQ4 midp vcas emp gnd npn13G2 Nx=10

* loads
XRLp vcc midp gnd rppd w=10u l=1.66u    ; 50 ohm with end resistance
XRLn vcc midn gnd rppd w=10u l=1.66u

* steering devices
XQ5a stn vctrl emn gnd npn13G2 Nx=10    ; three times the cascode area
XQ5b stn vctrl emn gnd npn13G2 Nx=10
XQ5c stn vctrl emn gnd npn13G2 Nx=10
XQ6a stp vctrl emp gnd npn13G2 Nx=10
XQ6b stp vctrl emp gnd npn13G2 Nx=10
XQ6c stp vctrl emp gnd npn13G2 Nx=10

* steering collector resistors
* The signal drop across these cancels the steering devices' self-heating, which
* otherwise lowers the gain below 30 MHz by 0.64 dB at the bottom code. AC shows
* that term inverted, so the value is set on a transient step response.
* The soft saturation they cause at current peaks also offsets the pair's compression
* at the bottom codes. Bottom-code THD collapses above about 90 ohm and loses 3 dB
* at fast_hot below 50 ohm.
XRSn vcc stn gnd rppd w=10u l=2.04u    ; 60 ohm
XRSp vcc stp gnd rppd w=10u l=2.04u

* common-mode compensation
* Each output has its own replica pair and sink. A shared emitter node lets the output
* swing steer current between the copies through their self-heating.
XQ7p vcc vcas compp gnd npn13G2 Nx=4    ; 1:2.25 tracks the main 1:3 at this density
XQ8p midp vctrl compp gnd npn13G2 Nx=9    ; under 15 fF on the output
XMcp compp vbn gnd gnd sg13_hv_nmos w=340u l=0.5u ng=34    ; 7 mA at 2 V vds
XQ7n vcc vcas compn gnd npn13G2 Nx=4
XQ8n midn vctrl compn gnd npn13G2 Nx=9
XMcn compn vbn gnd gnd sg13_hv_nmos w=340u l=0.5u ng=34

* wire loads
XCWep emp gnd cparasitic c=5f
XCWen emn gnd cparasitic c=5f
XCWdp degp gnd cparasitic c=3f
XCWdn degn gnd cparasitic c=3f
XCWt tail gnd cparasitic c=5f
XCWcp compp gnd cparasitic c=5f
XCWcn compn gnd cparasitic c=5f
XCWop midp gnd cparasitic c=5f
XCWon midn gnd cparasitic c=5f

.ends faiga_gain_cell
