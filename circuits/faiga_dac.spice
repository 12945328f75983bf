.subckt faiga_dac vcc gnd gain4 gain3 gain2 gain1 gain0 pd iref_dac vbn vcas vctrl

* pd buffer
XMpd1n pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u
XMpd1p pdb pd vcc vcc sg13_hv_pmos w=2u l=0.4u
XMpd2n pdi pdb gnd gnd sg13_hv_nmos w=1u l=0.45u
XMpd2p pdi pdb vcc vcc sg13_hv_pmos w=2u l=0.4u

* code buffers
XMg4an g4b gain4 gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg4ap g4b gain4 vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg4bn g4 g4b gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg4bp g4 g4b vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg3an g3b gain3 gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg3ap g3b gain3 vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg3bn g3 g3b gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg3bp g3 g3b vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg2an g2b gain2 gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg2ap g2b gain2 vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg2bn g2 g2b gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg2bp g2 g2b vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg1an g1b gain1 gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg1ap g1b gain1 vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg1bn g1 g1b gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg1bp g1 g1b vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg0an g0b gain0 gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg0ap g0b gain0 vcc vcc sg13_hv_pmos w=2u l=0.4u
XMg0bn g0 g0b gnd gnd sg13_hv_nmos w=1u l=0.45u
XMg0bp g0 g0b vcc vcc sg13_hv_pmos w=2u l=0.4u

* ptat unit from the reference copy
XMpa iref_dac iref_dac vcc vcc sg13_hv_pmos w=10u l=1u ; 100 uA diode
XMpb nb iref_dac vcc vcc sg13_hv_pmos w=10u l=1u
XQc nb nb na gnd npn13G2 Nx=1 ; two vbe for the cascode gate
* each hbt instance draws its own area error, so the core is built from unit devices
XQa1 na na gnd gnd npn13G2 Nx=1
XQa2 na na gnd gnd npn13G2 Nx=1
XQa3 na na gnd gnd npn13G2 Nx=1
XQa4 na na gnd gnd npn13G2 Nx=1
XQb1 nc na nptat gnd npn13G2 Nx=1 ; 8:1 area for vt ln 32 at 25 uA
XQb2 nc na nptat gnd npn13G2 Nx=1
XQb3 nc na nptat gnd npn13G2 Nx=1
XQb4 nc na nptat gnd npn13G2 Nx=1
XQb5 nc na nptat gnd npn13G2 Nx=1
XQb6 nc na nptat gnd npn13G2 Nx=1
XQb7 nc na nptat gnd npn13G2 Nx=1
XQb8 nc na nptat gnd npn13G2 Nx=1
XQb9 nc na nptat gnd npn13G2 Nx=1
XQb10 nc na nptat gnd npn13G2 Nx=1
XQb11 nc na nptat gnd npn13G2 Nx=1
XQb12 nc na nptat gnd npn13G2 Nx=1
XQb13 nc na nptat gnd npn13G2 Nx=1
XQb14 nc na nptat gnd npn13G2 Nx=1
XQb15 nc na nptat gnd npn13G2 Nx=1
XQb16 nc na nptat gnd npn13G2 Nx=1
XQb17 nc na nptat gnd npn13G2 Nx=1
XQb18 nc na nptat gnd npn13G2 Nx=1
XQb19 nc na nptat gnd npn13G2 Nx=1
XQb20 nc na nptat gnd npn13G2 Nx=1
XQb21 nc na nptat gnd npn13G2 Nx=1
XQb22 nc na nptat gnd npn13G2 Nx=1
XQb23 nc na nptat gnd npn13G2 Nx=1
XQb24 nc na nptat gnd npn13G2 Nx=1
XQb25 nc na nptat gnd npn13G2 Nx=1
XQb26 nc na nptat gnd npn13G2 Nx=1
XQb27 nc na nptat gnd npn13G2 Nx=1
XQb28 nc na nptat gnd npn13G2 Nx=1
XQb29 nc na nptat gnd npn13G2 Nx=1
XQb30 nc na nptat gnd npn13G2 Nx=1
XQb31 nc na nptat gnd npn13G2 Nx=1
XQb32 nc na nptat gnd npn13G2 Nx=1
XMcc vpp nb nc gnd sg13_hv_nmos w=10u l=0.5u ; holds the ptat devices near 0.6 V vce
XRptat nptat gnd gnd rppd w=2u l=26u ; about 3.6 kohm, wide for matching
XMpc vpp vpp vcc vcc sg13_hv_pmos w=10u l=2u ; sets every unit, sized for matching and wake-up
XMpd vbd vpp vcc vcc sg13_hv_pmos w=40u l=2u ng=4 ; 4 x the ptat branch
XMnd vbd vbd gnd gnd sg13_hv_nmos w=10u l=1u ng=2 ; one unit
XCbd vbd gnd cap_cmim w=10u l=10u

* wake-up order
* the tail rail is held low until the units carry about two thirds of their final current, so
* the control difference is in place before any tail conducts
XMrp det vpp vcc vcc sg13_hv_pmos w=7u l=2u
XMrn det vbd gnd gnd sg13_hv_nmos w=2.5u l=1u ; a quarter unit
XMrpd det pdb vcc vcc sg13_hv_pmos w=1u l=0.4u
XMh1n rdy det gnd gnd sg13_hv_nmos w=1u l=0.45u
XMh1p rdy det vcc vcc sg13_hv_pmos w=2u l=0.4u
XMh2n hold rdy gnd gnd sg13_hv_nmos w=1u l=0.45u
XMh2p hold rdy vcc vcc sg13_hv_pmos w=2u l=0.4u
XMhold vbn hold gnd gnd sg13_hv_nmos w=20u l=0.45u ; sinks the bias boost

* power-down clamps
XMoffa iref_dac pdb vcc vcc sg13_hv_pmos w=2u l=0.4u
XMoffc vpp pdb vcc vcc sg13_hv_pmos w=2u l=0.4u
XMoffd vbd pdi gnd gnd sg13_hv_nmos w=2u l=0.45u

* ladders, vcas fixed and vctrl moved by the code
XRa vcc top gnd rppd w=8u l=1.27u ; 50 ohm, vcas at vcc - 0.40
XRb top vcas gnd rppd w=8u l=1.86u ; 72 ohm, matched to Rd
XRd top vctrl gnd rppd w=8u l=1.86u ; 72 ohm, 8 mV a unit
XMcas top vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10 ; 2 mA sets the ladder level
XMoff vcas vbd gnd gnd sg13_hv_nmos w=80u l=1u ng=16 ; 8 units centre code 0 near -2 dB
XCtop top vcc cap_cmim w=40u l=40u
XCcas vcas vcc cap_cmim w=40u l=40u
XCctrl vctrl vcc cap_cmim w=40u l=40u

* binary units, steered to vctrl or to top
XMu4 n4 vbd gnd gnd sg13_hv_nmos w=160u l=1u ng=32
XMs4a vctrl g4 n4 gnd sg13_hv_nmos w=32u l=0.45u ng=4
XMs4b top g4b n4 gnd sg13_hv_nmos w=32u l=0.45u ng=4
XMu3 n3 vbd gnd gnd sg13_hv_nmos w=80u l=1u ng=16
XMs3a vctrl g3 n3 gnd sg13_hv_nmos w=16u l=0.45u ng=2
XMs3b top g3b n3 gnd sg13_hv_nmos w=16u l=0.45u ng=2
XMu2 n2 vbd gnd gnd sg13_hv_nmos w=40u l=1u ng=8
XMs2a vctrl g2 n2 gnd sg13_hv_nmos w=8u l=0.45u
XMs2b top g2b n2 gnd sg13_hv_nmos w=8u l=0.45u
XMu1 n1 vbd gnd gnd sg13_hv_nmos w=20u l=1u ng=4
XMs1a vctrl g1 n1 gnd sg13_hv_nmos w=4u l=0.45u
XMs1b top g1b n1 gnd sg13_hv_nmos w=4u l=0.45u
XMu0 n0 vbd gnd gnd sg13_hv_nmos w=10u l=1u ng=2
XMs0a vctrl g0 n0 gnd sg13_hv_nmos w=2u l=0.45u
XMs0b top g0b n0 gnd sg13_hv_nmos w=2u l=0.45u

.ends faiga_dac
