cenzap detector: time constant of the detector loaded by stage 1
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice
.include cells/cenzap_reverse.spice
.include cells/cenzap.spice

* STEP
* VDD steps to 1.2 V at every corner, since the step is the stimulus.
VSTEP src 0 PWL(0 0 0.1n 1.2)
RBUS src vdd 0.2
XDET vdd 0 rc cenzap_detector

* LOAD
* The driver, latch and clamp run from their own copy of the step, so that
* stage 1 loads RC as in the IP while the clamp current stays out of the bus.
VLOAD load 0 PWL(0 0 0.1n 1.2)
XDRIVER load 0 rc hold n2 gate load 0 cenzap_driver
XLATCH load 0 hold n2 cenzap_latch
XCLAMP load 0 gate cenzap_clamp

.save v(vdd) v(rc) v(hold)
.tran 0.05n 200n

.control
run
let rc_ratio = v(rc)/1.2
meas tran t63 when rc_ratio=0.632 rise=1
let tau_ns = (t63-0.05n)*1e9
echo "tau_ns = $&tau_ns"
.endc
.end
