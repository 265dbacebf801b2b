* cenzap_latch: hold pair with rail sense and static set
.subckt cenzap_latch VDD VSS HOLD N2

* HOLD PAIR
XPB HOLD HB VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1      ; pull-up on HOLD, 35 times stage 1's NMOS in W/L
XNB HOLD HB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1       ; weak keeper for reset, stage 1's PMOS overrides it

* RAIL SENSE
* HB goes low only while HOLD is high and HOLD less one PMOS threshold turns XNA on
* hard enough to beat XRH, so the pair holds above about 1.72 V (two thresholds and
* an overdrive set by the resistors). Current flows only while set.
XPD GS GS HOLD HOLD sg13_hv_pmos w=4u l=0.45u ng=1      ; level shift, wide to stay near one threshold; own n-well
XR2 GS VSS VSS rppd w=0.5u l=250u                       ; 130 kOhm bias for XPD
XNA HB GS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        ; narrow, so its overdrive against XRH sets the hold point
XRH VDD HB VSS rppd w=0.5u l=300u                       ; 156 kOhm load, sets the hold overdrive

* STATIC SET
* Two PMOS diodes and XMS's threshold put the set near 2.3 V. rhigh's negative
* temperature coefficient moves the set up when hot, against the falling thresholds.
XS1 Y1 Y1 VDD VDD sg13_hv_pmos w=2u l=3u ng=1           ; long, for under 150 nA at 1.32 V and 85 C
XS2 Y2 Y2 Y1 Y1 sg13_hv_pmos w=2u l=3u ng=1             ; as XS1, own n-well
XR3 Y2 VSS VSS rhigh w=0.5u l=700u                      ; 1.9 MOhm, the stack's load
XC3 VDD Y2 cap_cmim w=4u l=4u                           ; 24 fF: Y2 follows a fast re-rise after a release
XMS S3 Y2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1        ; beats XRS a little past its threshold
XRS VDD S3 VSS rppd w=0.5u l=200u                       ; 100 kOhm, no current until the set fires
XPS SET S3 VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1       ; drives the 22 um of XSH and XSF
XNS SET S3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1       ; holds SET low, fights nothing
XSH HB SET VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1       ; sets the pair, beats XRH many times over
XSF N2 SET VSS VSS sg13_hv_nmos w=20u l=0.45u ng=1      ; fast path, four times the width of stage 2's PMOS

* ESTIMATED WIRING
XW1 HB VSS cparasitic c=10f
XW2 GS VSS cparasitic c=5f
XW3 Y2 VSS cparasitic c=5f
XW4 S3 VSS cparasitic c=5f
XW5 SET VSS cparasitic c=10f
.ends cenzap_latch
