cenzap hbm: human-body-model zap into the unpowered rail, 2 kV unless kv is set
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice
.include cells/cenzap_reverse.spice
.include cells/cenzap.spice
.include benches/hbm_source.spice

* ZAP
.param kv=2
XZAP rail 0 hbm_source kv={kv}

* RAIL
.include benches/rail.spice

* STATIC SET
* The re-trigger delay is taken from the pin crossing the static set, so the
* same leaves on their own supply give that level in this run. As in the blocks
* bench, a bench PMOS forces HOLD high for 50 ns on a 1.0 V supply, the latch
* drops back armed, and the supply then climbs at 2.2 V/us.
VSET set_vdd 0 PWL(0 0 0.5u 1.0 1.0u 1.0 2.0u 3.2)
VSETFORCE set_force 0 PWL(0 1.0 0.8u 1.0 0.801u -1.5 0.85u -1.5 0.851u 3.2)
XSETFORCE set_hold set_force set_vdd set_vdd sg13_hv_pmos w=20u l=0.45u ng=1
XSETDETECTOR set_vdd 0 set_rc cenzap_detector
XSETDRIVER set_vdd 0 set_rc set_hold set_n2 set_gate set_vdd 0 cenzap_driver
XSETLATCH set_vdd 0 set_hold set_n2 cenzap_latch
XSETCLAMP set_vdd 0 set_gate cenzap_clamp

.save v(rail) v(pin) i(vmeas) v(hold) v(xdut.gate) v(set_vdd) v(set_hold)
.tran 0.05n 2u

.control
run
meas tran vpeak_rail max v(rail)
meas tran ipeak_a max i(vmeas)
let vpeak_abs = vecmax(abs(v(rail)))
echo "vpeak = $&vpeak_rail"
echo "vpeak_abs = $&vpeak_abs"
echo "ipeak_a = $&ipeak_a"

set wr_singlescale
set wr_vecnames
let rail = v(rail)
let pin = v(pin)
let iclamp = i(vmeas)
let hold = v(hold)
let gate = v(xdut.gate)
let set_vdd = v(set_vdd)
let set_hold = v(set_hold)
wrdata hbm.txt rail pin iclamp hold gate set_vdd set_hold
.endc
.end
