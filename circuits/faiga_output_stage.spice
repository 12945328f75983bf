.subckt faiga_output_stage vcc gnd midp midn outp outn vcas2 vbn

* follower base resistors
XRbsp midp basep gnd rppd w=24u l=0.65u ; 10 ohm peaks the follower into the pair capacitance
XRbsn midn basen gnd rppd w=24u l=0.65u ; 10 ohm peaks the follower into the pair capacitance

* followers
XQefp efcol basep efp gnd npn13G2 Nx=10 ; 4.7 mA, low ohmic re drives the pair capacitance
XQefn efcol basen efn gnd npn13G2 Nx=10 ; 4.7 mA, low ohmic re drives the pair capacitance
XRefc vcc efcol gnd rppd w=24u l=0.65u ; 10 ohm, takes 0.1 V off the follower vce at full input swing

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
XRe emitp emitn gnd rppd w=60u l=0.56u ; 3.6 ohm, 1.8 ohm per side
XCe emitp emitn cap_cmim w=34.6u l=34.6u ; 1.8 pF, zero near 25 GHz against the output pole

* tail sinks
XMtp emitp vbn gnd gnd sg13_hv_nmos w=315u l=0.5u ng=32 ; 6 mA
XMtn emitn vbn gnd gnd sg13_hv_nmos w=315u l=0.5u ng=32 ; 6 mA

* cascode
XQcasp outp vcas2 casp gnd npn13G2 Nx=8 ; 6 mA, smaller than the pair for less output capacitance
XQcasn outn vcas2 casn gnd npn13G2 Nx=8 ; 6 mA, smaller than the pair for less output capacitance

* back-termination
XRbtp vcc outp gnd rppd w=2u l=7.4u ; 1 kohm keeps sdd22 below 1
XRbtn vcc outn gnd rppd w=2u l=7.4u ; 1 kohm keeps sdd22 below 1

* wire loads
XCWefp efp gnd cparasitic c=5f
XCWefn efn gnd cparasitic c=5f
XCWefcol efcol gnd cparasitic c=5f
XCWcasp casp gnd cparasitic c=5f
XCWcasn casn gnd cparasitic c=5f
XCWemitp emitp gnd cparasitic c=5f
XCWemitn emitn gnd cparasitic c=5f

.ends faiga_output_stage
