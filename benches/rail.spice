* Bench rail: 2 nF decoupling with 0.5 Ohm, 0.2 Ohm bus, clamp current in VMEAS
CDEC rail dec 2n
RDEC dec 0 0.5
RBUS rail bus 0.2
VMEAS bus pin 0
XDUT pin 0 hold cenzap
