cenzap wakeup: power-gated domain wakes from 0 to vdd in 1 us through 10 Ohm
.include cells/cenzap.spice

* SUPPLY
VWAKE src 0 PWL(0 0 1u {vdd})
RSRC src rail 10

* RAIL
CDEC rail dec 2n
RDEC dec 0 0.5
RBUS rail bus 0.2
VMEAS bus pin 0
XDUT pin 0 hold cenzap

.save v(pin) i(vmeas) v(hold) v(xdut.gate)
.tran 1n 6u

.control
run
let iabs = abs(i(vmeas))
meas tran imax max iabs
meas tran gmax max v(xdut.gate)
meas tran hmax max v(hold)
let iclamp_ua = imax*1e6
echo "iclamp_ua = $&iclamp_ua"
echo "gate_max = $&gmax"
echo "hold_max = $&hmax"
.endc
.end
