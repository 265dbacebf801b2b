* cenzap_detector: rail-slope detector, tau near 40 ns
.subckt cenzap_detector VDD VSS RC
XR1 VDD RC VSS rppd w=0.5u l=38u        ; 20 kOhm, 76 squares
XC1 RC VSS cap_cmim w=36.5u l=36.5u     ; 2.0 pF, so tau is 40 ns typical, 32 to 48 ns over passives

* ESTIMATED WIRING
XW1 RC VSS cparasitic c=10f
.ends cenzap_detector
