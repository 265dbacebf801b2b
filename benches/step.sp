cenzap step: 200 mV rail step with 10 ns edges on a powered rail
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice
.include cells/cenzap.spice

* SUPPLY
* Slow ramp and settle, then the step at 30 us, held 2 us.
VSTEP src 0 PWL(0 0 10u {vdd} 30u {vdd} 30.01u {vdd+0.2} 32.01u {vdd+0.2} 32.02u {vdd} 35u {vdd})
RSRC src rail 10

* RAIL
.include benches/rail.spice

.save v(pin) i(vmeas) v(xdut.gate)
.tran 2n 35u

.control
run
let iabs = abs(i(vmeas))
meas tran imax max iabs from=29.9u to=35u
meas tran gmax max v(xdut.gate) from=29.9u to=35u
let iclamp_ua = imax*1e6
echo "iclamp_ua = $&iclamp_ua"
echo "gate_max = $&gmax"
.endc
.end
