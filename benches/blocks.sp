cenzap blocks: detector time constant, trigger thresholds and clamp on-voltage
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice
.include cells/cenzap.spice

* DETECTOR
VDET det_src 0 PWL(0 0 0.1n 1.2)
RDET det_src det_vdd 0.2
XDET det_vdd 0 det_rc cenzap_detector

* STATIC SET
* The whole IP on a swept supply: the set fires, latches and turns the clamp on.
VSET set_vdd 0 0
XSET set_vdd 0 set_hold cenzap

* FIRING THRESHOLD
* Driver and latch on a 1.32 V rail with RC pulled down from the rail.
VFIRE fire_vdd 0 1.32
VRC fire_rc 0 1.32
XFDRIVER fire_vdd 0 fire_rc fire_hold fire_n2 fire_gate cenzap_driver
XFLATCH fire_vdd 0 fire_hold fire_n2 cenzap_latch

* CLAMP ON-VOLTAGE
VCLAMP clamp_vdd 0 0
XCLAMP clamp_vdd 0 clamp_vdd cenzap_clamp

* CLAMP OFF-CURRENT
VOFF off_vdd 0 PWL(0 0 1u {vdd})
XOFF off_vdd 0 0 cenzap_clamp

.control
tran 0.05n 3u
let rc_ratio = v(det_rc)/1.2
meas tran t63 when rc_ratio=0.632 rise=1
let tau_ns = (t63-0.05n)*1e9
echo "tau_ns = $&tau_ns"
meas tran ioff avg i(voff) from=2u to=3u
let clamp_off_na = -ioff*1e9
echo "clamp_off_na = $&clamp_off_na"

dc VSET 0 3.2 0.002
let set_level = v(xset.xlatch.set) - 0.5*v(set_vdd)
meas dc static_set_v when set_level=0 rise=1
echo "static_set_v = $&static_set_v"

dc VRC 1.32 0 -0.002
meas dc rc_fire when v(fire_gate)=0.66 rise=1
let firing_lag_v = 1.32 - rc_fire
echo "firing_lag_v = $&firing_lag_v"

dc VCLAMP 0 3.5 0.002
let iclamp = -i(vclamp)
meas dc clamp_v_1a33 when iclamp=1.33 rise=1
echo "clamp_v_1a33 = $&clamp_v_1a33"
.endc
.end
