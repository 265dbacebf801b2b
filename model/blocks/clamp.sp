cenzap model block: clamp NMOS drain current against drain and gate voltage

VDRAIN drain 0 0
VGATE gate 0 0
XCLAMP drain 0 gate cenzap_clamp

.control
dc VDRAIN 0 8 0.05 VGATE 0 5 0.25
set wr_singlescale
set wr_vecnames
let drain = v(drain)
let gate = v(gate)
let current = -i(vdrain)
wrdata clamp.txt drain gate current
.endc
.end
