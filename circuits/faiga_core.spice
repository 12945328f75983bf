.subckt faiga_core vcc gnd bufp bufn outp outn vcas vctrl vcas2 vbn injp injn

* pair
XQ1a emn bufp degp gnd npn13G2 Nx=10    ; 3.5 mA per device, two per side for noise
XQ1b emn bufp degp gnd npn13G2 Nx=10
XQ2a emp bufn degn gnd npn13G2 Nx=10
XQ2b emp bufn degn gnd npn13G2 Nx=10

* degeneration
XREp1 degp tail gnd rppd w=7u l=0.75u    ; 19 ohm a side with end resistance, noise against linearity
XREp2 degp tail gnd rppd w=7u l=0.75u    ; one segment under each pair device
XREn1 degn tail gnd rppd w=7u l=0.75u
XREn2 degn tail gnd rppd w=7u l=0.75u
XCEp1 degp tail cap_cmim w=9.65u l=9.65u    ; 280 fF a side, zero near 30 GHz for bandwidth at slow_hot
XCEp2 degp tail cap_cmim w=9.65u l=9.65u    ; one half under each pair device
XCEn1 degn tail cap_cmim w=9.65u l=9.65u
XCEn2 degn tail cap_cmim w=9.65u l=9.65u

* tail sink
XMt tail vbn gnd gnd sg13_hv_nmos w=740u l=0.5u ng=74    ; 14 mA at 1.1 V vds

* cascodes
XQ3a midn vcas emn gnd npn13G2 Nx=5    ; 7 mA at full gain, two instances for matching
XQ3b midn vcas emn gnd npn13G2 Nx=5
XQ4a midp vcas emp gnd npn13G2 Nx=5
XQ4b midp vcas emp gnd npn13G2 Nx=5

* loads
XRLp1 vcc midp gnd rppd w=5u l=1.66u    ; 50 ohm a side with end resistance
XRLp2 vcc midp gnd rppd w=5u l=1.66u    ; halves interdigitated with the other side
XRLn1 vcc midn gnd rppd w=5u l=1.66u
XRLn2 vcc midn gnd rppd w=5u l=1.66u

* steering devices
XQ5a stn vctrl emn gnd npn13G2 Nx=5    ; three times the cascode area in six instances
XQ5b stn vctrl emn gnd npn13G2 Nx=5
XQ5c stn vctrl emn gnd npn13G2 Nx=5
XQ5d stn vctrl emn gnd npn13G2 Nx=5
XQ5e stn vctrl emn gnd npn13G2 Nx=5
XQ5f stn vctrl emn gnd npn13G2 Nx=5
XQ6a stp vctrl emp gnd npn13G2 Nx=5
XQ6b stp vctrl emp gnd npn13G2 Nx=5
XQ6c stp vctrl emp gnd npn13G2 Nx=5
XQ6d stp vctrl emp gnd npn13G2 Nx=5
XQ6e stp vctrl emp gnd npn13G2 Nx=5
XQ6f stp vctrl emp gnd npn13G2 Nx=5

* steering collector resistors
* The signal drop across these cancels the steering devices' self-heating, which
* otherwise lowers the gain below 30 MHz by 0.64 dB at the bottom code. AC shows
* that term inverted, so the value is set on a transient step response.
* The soft saturation they cause at current peaks also offsets the pair's compression
* at the bottom code, in a narrow window: at 60 ohm the bottom-code THD reaches
* -30 dBc at the fast, hot, low-supply crossing, at 75 ohm it collapses with wcs resistors.
XRSn1 vcc stn gnd rppd w=5u l=2.345u    ; 68 ohm a side, halves interdigitated
XRSn2 vcc stn gnd rppd w=5u l=2.345u
XRSp1 vcc stp gnd rppd w=5u l=2.345u
XRSp2 vcc stp gnd rppd w=5u l=2.345u

* common-mode compensation
* Each output has its own replica pair and sink. A shared emitter node lets the output
* swing steer current between the copies through their self-heating.
XQ7pa vcc vcas compp gnd npn13G2 Nx=1    ; 4:9 tracks the main 1:3 at this density
XQ7pb vcc vcas compp gnd npn13G2 Nx=1    ; unit instances average the area sigma, free on vcc
XQ7pc vcc vcas compp gnd npn13G2 Nx=1
XQ7pd vcc vcas compp gnd npn13G2 Nx=1
XQ8pa midp vctrl compp gnd npn13G2 Nx=3    ; three units, since each instance adds collector capacitance on midp
XQ8pb midp vctrl compp gnd npn13G2 Nx=3
XQ8pc midp vctrl compp gnd npn13G2 Nx=3
XMcp compp vbn gnd gnd sg13_hv_nmos w=340u l=0.5u ng=34    ; 7 mA at 2 V vds
XQ7na vcc vcas compn gnd npn13G2 Nx=1
XQ7nb vcc vcas compn gnd npn13G2 Nx=1
XQ7nc vcc vcas compn gnd npn13G2 Nx=1
XQ7nd vcc vcas compn gnd npn13G2 Nx=1
XQ8na midn vctrl compn gnd npn13G2 Nx=3
XQ8nb midn vctrl compn gnd npn13G2 Nx=3
XQ8nc midn vctrl compn gnd npn13G2 Nx=3
XMcn compn vbn gnd gnd sg13_hv_nmos w=340u l=0.5u ng=34

* offset correction inputs
XRip injp midp gnd rppd w=0.5u l=2u ; 1 kohm hides the correction drains and their wire
XRin injn midn gnd rppd w=0.5u l=2u

* follower base resistors
XRbsp midp basep gnd rppd w=24u l=0.65u ; 10 ohm peaks the follower into the pair capacitance
XRbsn midn basen gnd rppd w=24u l=0.65u ; 10 ohm peaks the follower into the pair capacitance

* followers
XQefp efcol basep efp gnd npn13G2 Nx=10 ; 4.7 mA, low ohmic re drives the pair capacitance
XQefn efcol basen efn gnd npn13G2 Nx=10 ; 4.7 mA, low ohmic re drives the pair capacitance
XRefc vcc efcol gnd rppd w=18u l=1.12u ; 20 ohm, takes 0.19 V off the follower vce at full input swing

* follower sinks
XRsfp efp sinkp gnd rppd w=6u l=3.2u ; 150 ohm hides the sink drain capacitance
XRsfn efn sinkn gnd rppd w=6u l=3.2u ; 150 ohm hides the sink drain capacitance
XMefp sinkp vbn gnd gnd sg13_hv_nmos w=240u l=0.5u ng=24 ; 4.7 mA measured
XMefn sinkn vbn gnd gnd sg13_hv_nmos w=240u l=0.5u ng=24 ; 4.7 mA measured

* pair, positive input
XQp1 casn efp emitp gnd npn13G2 Nx=10 ; four devices per side spread the heat
XQp2 casn efp emitp gnd npn13G2 Nx=10
XQp3 casn efp emitp gnd npn13G2 Nx=10
XQp4 casn efp emitp gnd npn13G2 Nx=10

* pair, negative input
XQn1 casp efn emitn gnd npn13G2 Nx=10
XQn2 casp efn emitn gnd npn13G2 Nx=10
XQn3 casp efn emitn gnd npn13G2 Nx=10
XQn4 casp efn emitn gnd npn13G2 Nx=10

* degeneration
XRe1 emitp emitn gnd rppd w=24u l=1.06u ; 3.6 ohm in four segments, 1.8 ohm per side
XRe2 emitp emitn gnd rppd w=24u l=1.06u ; one segment under each pair of opposite devices
XRe3 emitp emitn gnd rppd w=24u l=1.06u
XRe4 emitp emitn gnd rppd w=24u l=1.06u
XCe1 emitp emitn cap_cmim w=17.32u l=17.32u ; 1.8 pF in four, zero near 25 GHz against the output pole
XCe2 emitn emitp cap_cmim w=17.32u l=17.32u ; one quarter over each pair of opposite devices
XCe3 emitn emitp cap_cmim w=17.32u l=17.32u
XCe4 emitp emitn cap_cmim w=17.32u l=17.32u

* tail sinks
XMtp emitp vbn gnd gnd sg13_hv_nmos w=315u l=0.5u ng=36 ; 6 mA, a quarter under each pair column
XMtn emitn vbn gnd gnd sg13_hv_nmos w=315u l=0.5u ng=36 ; 6 mA

* cascode
XQcasp outp vcas2 casp gnd npn13G2 Nx=8 ; 6 mA, smaller than the pair for less output capacitance
XQcasn outn vcas2 casn gnd npn13G2 Nx=8 ; 6 mA, smaller than the pair for less output capacitance

* back-termination
XRbtp vcc outp gnd rppd w=2u l=7.4u ; 1 kohm keeps sdd22 below 1
XRbtn vcc outn gnd rppd w=2u l=7.4u ; 1 kohm keeps sdd22 below 1

.ends faiga_core
