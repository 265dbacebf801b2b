* cenzap: latch-held rail clamp
.subckt cenzap VDD VSS HOLD
Xdetector VDD VSS RC cenzap_detector
Xdriver VDD VSS RC HOLD N2 GATE VDD VSS cenzap_driver
Xlatch VDD VSS HOLD N2 cenzap_latch
Xclamp VDD VSS GATE cenzap_clamp
Xreverse VDD VSS cenzap_reverse
.ends cenzap
