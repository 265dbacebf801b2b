cenzap model block: hold voltage, release delay and static set of the latch

* HOLD AND RELEASE
* The whole IP on stiff sources: a 2 ns edge fires the detector, and after
* 100 ns the pin falls at 6 V/us in one instance and 2.5 V/us in the other,
* which brackets its decay in a 2 kV zap.
VHOLD hold_source 0 PWL(0 0 2n 2.2 100n 2.2 267n 1.2)
RHOLD hold_source hold_vdd 0.1
XHOLD hold_vdd 0 hold_hold cenzap

VSLOWHOLD slow_hold_source 0 PWL(0 0 2n 2.2 100n 2.2 500n 1.2)
RSLOWHOLD slow_hold_source slow_hold_vdd 0.1
XSLOWHOLD slow_hold_vdd 0 slow_hold_hold cenzap

* STATIC SET
* Driver, latch and clamp with RC tied to the rail, so that only the static set
* can fire. A bench PMOS forces HOLD high for 50 ns on a 1.0 V supply, under the
* hold voltage, and the latch drops back armed. The slow instance then steps to
* 1.6 V and climbs at 4 V/us for the set level, the fast one at 0.44 V/ns for
* its delay.
VFORCE force 0 PWL(0 1.0 50n 1.0 51n -1.5 100n -1.5 101n 3.2)

VSLOW slow_vdd 0 PWL(0 0 40n 1.0 200n 1.0 210n 1.6 560n 3.0)
XSLOWFORCE slow_hold force slow_vdd slow_vdd sg13_hv_pmos w=20u l=0.45u ng=1
XSLOWDRIVER slow_vdd 0 slow_vdd slow_hold slow_n2 slow_gate slow_vdd 0 cenzap_driver
XSLOWLATCH slow_vdd 0 slow_hold slow_n2 cenzap_latch
XSLOWCLAMP slow_vdd 0 slow_gate cenzap_clamp

VFAST fast_vdd 0 PWL(0 0 40n 1.0 200n 1.0 205n 3.2)
XFASTFORCE fast_hold force fast_vdd fast_vdd sg13_hv_pmos w=20u l=0.45u ng=1
XFASTDRIVER fast_vdd 0 fast_vdd fast_hold fast_n2 fast_gate fast_vdd 0 cenzap_driver
XFASTLATCH fast_vdd 0 fast_hold fast_n2 cenzap_latch
XFASTCLAMP fast_vdd 0 fast_gate cenzap_clamp

.control
tran 0.05n 600n 0 1n
set wr_singlescale
set wr_vecnames
let hold_pin = v(hold_vdd)
let hold_hold = v(hold_hold)
let hold_gate = v(xhold.gate)
let slow_hold_pin = v(slow_hold_vdd)
let slow_hold_hold = v(slow_hold_hold)
let slow_hold_gate = v(xslowhold.gate)
let slow_pin = v(slow_vdd)
let slow_gate = v(slow_gate)
let fast_pin = v(fast_vdd)
let fast_gate = v(fast_gate)
wrdata latch.txt hold_pin hold_hold hold_gate slow_hold_pin slow_hold_hold slow_hold_gate slow_pin slow_gate fast_pin fast_gate
.endc
.end
