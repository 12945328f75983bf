.subckt faiga_bias vcc gnd iref pd vbn vcas2 iref_dac

* pd buffer
XMpd1n pdb pd gnd gnd sg13_hv_nmos w=1u l=0.45u
XMpd1p pdb pd vcc vcc sg13_hv_pmos w=2u l=0.4u
XMpd2n pdi pdb gnd gnd sg13_hv_nmos w=2u l=0.45u
XMpd2p pdi pdb vcc vcc sg13_hv_pmos w=4u l=0.4u

* reference diode and pin shunt
XMref iref iref gnd gnd sg13_hv_nmos w=5u l=0.5u ; 100 uA at the sink density
XMshunt iref pdi gnd gnd sg13_hv_nmos w=2u l=0.45u ; holds the pin low in power-down

* boost to 0.5 mA so vbn charges fast on release
XMup vbp iref gnd gnd sg13_hv_nmos w=25u l=0.5u ng=5 ; 5 x reference
XMpdio vbp vbp vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 ; 0.5 mA near 1.3 V
XMpmir vbn vbp vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
XMvbn vbn vbn gnd gnd sg13_hv_nmos w=25u l=0.5u ng=5 ; 0.5 mA sets the sink density

* power-down clamps
XMpoff vbp pdb vcc vcc sg13_hv_pmos w=4u l=0.4u
XMnoff vbn pdi gnd gnd sg13_hv_nmos w=10u l=0.45u ; sinks off at 0 V, not near threshold

* dac reference copy
XMdac iref_dac iref gnd gnd sg13_hv_nmos w=5u l=0.5u ; 100 uA

* vcas2 ladder
XRc2 vcc vcas2 gnd rppd w=2u l=2.25u ; about 320 ohm
XMc2 vcas2 vbn gnd gnd sg13_hv_nmos w=50u l=0.5u ng=5 ; 1 mA for vcc - 0.40
XCc2 vcas2 vcc cap_cmim w=40u l=40u ; ac ground for the cml cascode

.ends faiga_bias
