cenzap model block: detector step response

* The step sits far above any firing level, and the 0.2 Ohm source is the bus.
VSTEP source 0 PWL(0 0 0.1n 2.0)
RSOURCE source vdd 0.2
XDETECTOR vdd 0 rc cenzap_detector

.control
tran 0.02n 300n 0 0.1n
set wr_singlescale
set wr_vecnames
let pin = v(vdd)
let rc = v(rc)
wrdata detector.txt pin rc
.endc
.end
