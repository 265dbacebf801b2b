* cenzap_driver: three tapered inverters from RC to the clamp gate
.subckt cenzap_driver VDD VSS RC HOLD N2 GATE VDD3 VSS3
* The short devices sit at L 0.45 um, under the 0.6 um (NMOS) and 0.5 um (PMOS) at which
* the thick-oxide gate is rated for 3.3 V. On a powered rail they see 1.32 V at most, and in
* a zap they see the pin, which the clamp holds near 3 V, for a few hundred ns. At L 0.6 um
* stage 3 would need a third more width, and nearly twice the gate area, for the same W/L.

* STAGE 1
XP1 HOLD RC VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1      ; HOLD past half the pin 3.2 ns into a zap at ss_cold
XN1 HOLD RC VSS VSS sg13_hv_nmos w=0.3u l=2.4u ng=1     ; weak, so that the latch pull-up beats it 4 times near the hold point

* STAGE 2
XP2 N2 HOLD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1      ; weak, so that the static set's XSF wins against it a little past its threshold
XN2 N2 HOLD VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4     ; twenty times XP2, so N2 falls fast into about 2 pF of XP3 gate

* STAGE 3
* Stage 3 charges the clamp gate with peaks near 52 mA, so it has its own supply (VDD3, VSS3),
* which the macro takes from the planes, while stages 1 and 2 stay on the sense lines.
* XP3 sits in its own n-well on VDD3, so that its well and body currents also flow in the
* plane feed and never in the VDD sense line. NW.b1 keeps 1.8 um of p-well to stage 2's well.
* XN3 and XRG sit on the substrate, which only ptaps on VSS tie, so their body is VSS.
XP3 GATE N2 VDD3 VDD3 sg13_hv_pmos w=600u l=0.45u ng=30 ; 15 pF of clamp gate at 90 % of the pin 4.4 ns into a zap at ss_cold
XN3 GATE N2 VSS3 VSS sg13_hv_nmos w=100u l=0.45u ng=10  ; holds the gate low on a powered rail; release need not be fast
XRG GATE VSS3 VSS rppd w=0.5u l=5.73u b=5 ps=0.18u      ; 20 kOhm bleed: below a threshold no device holds the gate,
*                                                         and the clamp's own Cgd would lift it by 0.2 V in a 1 us wake-up
.ends cenzap_driver
