cenzap model block: re-trigger of the latch after an in-pulse release

* The whole IP behind 50 Ohm and the bench rail. As in a 2 kV zap, the source
* current hardly changes with the pin, and the pin climbs at about 0.25 V/ns
* once the latch lets go with 0.5 A flowing. The source falls from 40 V so that
* the pin drifts down through the hold voltage.
VRETRIGGER retrigger_source 0 PWL(0 0 2n 40 20n 40 220n 20)
RRETRIGGER retrigger_source retrigger_rail 50
CRETRIGGER retrigger_rail retrigger_decoupling 2n
RDECOUPLING retrigger_decoupling 0 0.5
RBUS retrigger_rail retrigger_vdd 0.2
XRETRIGGER retrigger_vdd 0 retrigger_hold cenzap

.control
tran 0.02n 260n 0 0.1n
set wr_singlescale
set wr_vecnames
let pin = v(retrigger_vdd)
let gate = v(xretrigger.gate)
wrdata retrigger.txt pin gate
.endc
.end
