cenzap latch: the latch's own supply current while reset on a powered rail
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice

* SUPPLIES
* The latch has a supply of its own, so that its current is read alone. Both
* ramp to vdd in 10 us through 10 Ohm and then settle for 30 us.
VLATCH latch_src 0 PWL(0 0 10u {vdd})
RLATCH latch_src latch_vdd 10
VCORE core_src 0 PWL(0 0 10u {vdd})
RCORE core_src core_vdd 10
CCORE core_vdd 0 2n

* IP AROUND THE LATCH
XDETECTOR core_vdd 0 rc cenzap_detector
XDRIVER core_vdd 0 rc hold n2 gate core_vdd 0 cenzap_driver
XCLAMP core_vdd 0 gate cenzap_clamp
XLATCH latch_vdd 0 hold n2 cenzap_latch

.save v(latch_vdd) i(vlatch)
.tran 10n 60u

.control
run
meas tran iavg avg i(vlatch) from=40u to=60u
let idd_na = -iavg*1e9
echo "idd_na = $&idd_na"
.endc
.end
