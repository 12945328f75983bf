.subckt faiga_offset vcc gnd outp outn ocen pd vbn injp injn

* pd and ocen buffers
XMpd1n pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u ; gate loads only, near minimum
XMpd1p pdb pd vcc vcc sg13_hv_pmos w=2u l=0.4u
XMpd2n pdi pdb gnd gnd sg13_hv_nmos w=1u l=0.45u
XMpd2p pdi pdb vcc vcc sg13_hv_pmos w=2u l=0.4u
XMoc1n ocb ocen gnd gnd sg13_hv_nmos w=1u l=0.45u
XMoc1p ocb ocen vcc vcc sg13_hv_pmos w=2u l=0.4u
XMoc2n oce ocb gnd gnd sg13_hv_nmos w=1u l=0.45u
XMoc2p oce ocb vcc vcc sg13_hv_pmos w=2u l=0.4u

* sense legs
XRsp1 outp sensep1 gnd rppd w=0.5u l=20u ; 10 kohm segment at the output, about 1 fF there
XRsp2 sensep1 sensep gnd rppd w=0.5u l=72u ; 48 kohm in all, 0.1% of the load's signal current, a pole above 100 MHz with the input pair's gate
XRsn1 outn sensen1 gnd rppd w=0.5u l=20u
XRsn2 sensen1 sensen gnd rppd w=0.5u l=72u
XMshp sensep vbn gnd gnd sg13_hv_nmos w=7u l=16u ; 4 to 5 uA, under 0.1% of the load current, drops 0.2 V for the input pair's headroom
XMshn sensen vbn gnd gnd sg13_hv_nmos w=7u l=16u

* integrator input pair
XMip drn sensep istail gnd sg13_hv_nmos w=6u l=2u ; weak inversion, 12 um2 for 2.9 mV offset sigma
XMin drp sensen istail gnd sg13_hv_nmos w=6u l=2u
XMit istail vbn gnd gnd sg13_hv_nmos w=0.5u l=12u ; 0.35 uA, which sets a crossover of 10 to 22 kHz with the hold capacitors

* hold switches
* The pair's gates sit at vcc in power-down and would join the hold nodes through the
* floating tail, so the pair is cut off from them.
XMsp drn pdi holdn vcc sg13_hv_pmos w=1u l=0.4u ; series with a current source, so its resistance does not matter
XMsn drp pdi holdp vcc sg13_hv_pmos w=1u l=0.4u

* loads
XMlp holdn vbp vcc vcc sg13_hv_pmos w=2u l=20u ; long for matching and output resistance
XMln holdp vbp vcc vcc sg13_hv_pmos w=2u l=20u

* common-mode feedback
XMcmp vcc holdp cmtail gnd sg13_hv_nmos w=0.3u l=30u ; strong inversion keeps the sensed level the mean of both sides
XMcmn vcc holdn cmtail gnd sg13_hv_nmos w=0.3u l=30u
XMcmr vbp vref cmtail gnd sg13_hv_nmos w=0.6u l=30u ; twice each sense device
XMcmd vbp vbp vcc vcc sg13_hv_pmos w=2u l=20u ; half the feedback tail, mirrored 1:1 into each load
XMcmt cmtail vbn gnd gnd sg13_hv_nmos w=0.5u l=12u ; as the input tail
XMpup vbp pdb vcc vcc sg13_hv_pmos w=1u l=0.4u ; loads off in power-down

* hold level
XRref vcc vref gnd rppd w=0.5u l=50u ; 26 kohm
XMref vref vbn gnd gnd sg13_hv_nmos w=1u l=0.5u ; 29 uA puts the hold nodes 0.75 V below vcc

* hold capacitors
* Every device on the hold nodes is off in power-down, so they float and keep the last
* correction. A deck that starts in power-down must set them with .ic, because the
* operating point has no solution for them there.
XChp1 holdp gnd cap_cmim w=80u l=80u ; 38 pF a side in four, interleaved with the other side
XChp2 holdp gnd cap_cmim w=80u l=80u
XChp3 holdp gnd cap_cmim w=80u l=80u
XChp4 holdp gnd cap_cmim w=80u l=80u
XChn1 holdn gnd cap_cmim w=80u l=80u
XChn2 holdn gnd cap_cmim w=80u l=80u
XChn3 holdn gnd cap_cmim w=80u l=80u
XChn4 holdn gnd cap_cmim w=80u l=80u
XMeq holdp oce holdn vcc sg13_hv_pmos w=1u l=0.4u ; holds the two sides equal while ocen is low

* correction pair
XMcp injp holdp cortail gnd sg13_hv_nmos w=20u l=0.5u ng=2 ; small drain capacitance behind the core's 1 kohm
XMcn injn holdn cortail gnd sg13_hv_nmos w=20u l=0.5u ng=2
XMtail cortail vbc gnd gnd sg13_hv_nmos w=64u l=0.5u ng=8 ; 1.2 to 1.5 mA, which cancels at least 430 mV at the output at every corner
XMon vbc oce vbn gnd sg13_hv_nmos w=1u l=0.45u ; passes vbn while ocen is high
XMoff vbc ocb gnd gnd sg13_hv_nmos w=1u l=0.45u ; grounds the tail gate, so the pair carries no current

* wire loads
XCWsensep1 sensep1 gnd cparasitic c=10f ; route from the output, behind the first segment
XCWsensen1 sensen1 gnd cparasitic c=10f
XCWsensep sensep gnd cparasitic c=2f
XCWsensen sensen gnd cparasitic c=2f
XCWholdp holdp gnd cparasitic c=20f
XCWholdn holdn gnd cparasitic c=20f
XCWvbp vbp gnd cparasitic c=5f
XCWvref vref gnd cparasitic c=5f
XCWcortail cortail gnd cparasitic c=10f
XCWvbc vbc gnd cparasitic c=5f
XCWistail istail gnd cparasitic c=2f
XCWdrn drn gnd cparasitic c=2f
XCWdrp drp gnd cparasitic c=2f
XCWcmtail cmtail gnd cparasitic c=2f
XCWpdb pdb gnd cparasitic c=5f
XCWpdi pdi gnd cparasitic c=5f
XCWocb ocb gnd cparasitic c=5f
XCWoce oce gnd cparasitic c=5f

.ends faiga_offset
