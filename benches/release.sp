cenzap release: latch forced set for 100 ns on a rail fed at vdd through rsrc
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice
.include cells/cenzap_reverse.spice
.include cells/cenzap.spice

* SUPPLY
* Set rsrc to 1m for a stiff supply (the bus alone). ngspice turns a zero
* resistor into 1 pOhm with a warning, and 1 mOhm is small beside the bus.
.param rsrc=10
VSUP src 0 PWL(0 0 10u {vdd})
RSRC src rail {rsrc}

* RAIL
.include benches/rail.spice

* FORCE
* The gate goes to -1.5 V so that the PMOS stays on after the rail collapses
* to about 0.8 V. Outside the force the gate follows the supply ramp.
VFORCE force 0 PWL(0 0 10u {vdd} 20u {vdd} 20.001u -1.5 20.1u -1.5 20.101u {vdd})
XFORCE hold force rail rail sg13_hv_pmos w=20u l=0.45u ng=1

.save v(pin) i(vmeas) v(hold)
.tran 10n 43u

.control
run
let ratio = v(hold)/(v(pin)+1e-6)
meas tran hold_force_min min ratio from=20.01u to=20.1u
let iabs = abs(i(vmeas))
meas tran imax max iabs from=22.101u to=43u
echo "hold_force_min = $&hold_force_min"
if hold_force_min >= 0.5
  let iafter_na = imax*1e9
  echo "iafter_na = $&iafter_na"
else
  echo "force lost: HOLD fell under half the pin voltage, so iafter_na is not printed"
end
.endc
.end
