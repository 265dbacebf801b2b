* cenzap_detector: rail-slope detector, tau near 40 ns
.subckt cenzap_detector VDD VSS RC
XR1 VDD RC VSS rppd w=0.5u l=38u b=0 ps=0.18u      ; 19.7 kOhm, one straight stripe beside the MIM
XC1 RC VSS cap_cmim w=35.06u l=38u                  ; 2.0 pF, as tall as the resistor, for 39 ns typical and 32 to 48 ns over corners
.ends cenzap_detector
