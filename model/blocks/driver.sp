cenzap model block: driver firing level and delay into the clamp gate

* Each rail and its RC climb together to their level in 1 us, so the latch
* wakes reset, and RC is pulled down from the rail at 1.1 us. A faster climb
* lifts SET through XC3 and fires the static set, and so does a climb past
* about 2.1 V at ff_hot_wcs, which caps the higher rail at 1.9 V.

* FIRING LEVEL
* Driver and latch on 1.4 V and 1.9 V, RC falling at 5 V/us.
VSLOWLOWSUPPLY slow_low_vdd 0 PWL(0 0 1u 1.4)
VSLOWLOWRC slow_low_rc 0 PWL(0 0 1u 1.4 1.1u 1.4 1.38u 0)
XSLOWLOWDRIVER slow_low_vdd 0 slow_low_rc slow_low_hold slow_low_n2 slow_low_gate slow_low_vdd 0 cenzap_driver
XSLOWLOWLATCH slow_low_vdd 0 slow_low_hold slow_low_n2 cenzap_latch

VSLOWHIGHSUPPLY slow_high_vdd 0 PWL(0 0 1u 1.9)
VSLOWHIGHRC slow_high_rc 0 PWL(0 0 1u 1.9 1.1u 1.9 1.4u 0.4)
XSLOWHIGHDRIVER slow_high_vdd 0 slow_high_rc slow_high_hold slow_high_n2 slow_high_gate slow_high_vdd 0 cenzap_driver
XSLOWHIGHLATCH slow_high_vdd 0 slow_high_hold slow_high_n2 cenzap_latch

* GATE RISE
* The same two rails, RC pulled down by 1.4 V and 1.5 V in 2 ns, into the clamp
* NMOS, whose drain sits on the same rail.
VLOWSUPPLY low_vdd 0 PWL(0 0 1u 1.4)
VLOWRC low_rc 0 PWL(0 0 1u 1.4 1.1u 1.4 1.102u 0)
XLOWDRIVER low_vdd 0 low_rc low_hold low_n2 low_gate low_vdd 0 cenzap_driver
XLOWLATCH low_vdd 0 low_hold low_n2 cenzap_latch
XLOWCLAMP low_vdd 0 low_gate cenzap_clamp

VHIGHSUPPLY high_vdd 0 PWL(0 0 1u 1.9)
VHIGHRC high_rc 0 PWL(0 0 1u 1.9 1.1u 1.9 1.102u 0.4)
XHIGHDRIVER high_vdd 0 high_rc high_hold high_n2 high_gate high_vdd 0 cenzap_driver
XHIGHLATCH high_vdd 0 high_hold high_n2 cenzap_latch
XHIGHCLAMP high_vdd 0 high_gate cenzap_clamp

* FIRST FIRING
* Driver, latch and clamp on a rail that climbs from 0 at 0.4 V/ns from 1.1 us,
* about as fast as the edge of a 2 kV zap, with RC held at ground.
VEDGESUPPLY edge_vdd 0 PWL(0 0 1.1u 0 1.106u 2.4)
VEDGERC edge_rc 0 0
XEDGEDRIVER edge_vdd 0 edge_rc edge_hold edge_n2 edge_gate edge_vdd 0 cenzap_driver
XEDGELATCH edge_vdd 0 edge_hold edge_n2 cenzap_latch
XEDGECLAMP edge_vdd 0 edge_gate cenzap_clamp

.control
tran 0.05n 1.4u 0 1n
set wr_singlescale
set wr_vecnames
let slow_low_rc = v(slow_low_rc)
let slow_low_gate = v(slow_low_gate)
let slow_high_rc = v(slow_high_rc)
let slow_high_gate = v(slow_high_gate)
let low_rc = v(low_rc)
let low_gate = v(low_gate)
let high_rc = v(high_rc)
let high_gate = v(high_gate)
let edge_pin = v(edge_vdd)
let edge_gate = v(edge_gate)
wrdata driver.txt slow_low_rc slow_low_gate slow_high_rc slow_high_gate low_rc low_gate high_rc high_gate edge_pin edge_gate
.endc
.end
