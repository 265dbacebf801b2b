cenzap blocks: detector time constant, trigger thresholds and clamp on-voltage
.include cells/cenzap_detector.spice
.include cells/cenzap_driver.spice
.include cells/cenzap_latch.spice
.include cells/cenzap_clamp.spice
.include cells/cenzap_reverse.spice
.include cells/cenzap.spice

* DETECTOR
VDET det_src 0 PWL(0 0 0.1n 1.2)
RDET det_src det_vdd 0.2
XDET det_vdd 0 det_rc cenzap_detector

* STATIC SET
* The static set acts only while armed, so a bench PMOS first forces HOLD high
* for 50 ns on a 1.0 V supply, under the hold voltage, and lets the latch drop
* back armed. The supply then climbs at 2.2 V/us, slow enough that the detector
* lags by about 0.1 V, and the static set is the supply at which HOLD passes
* half of it.
VSET set_vdd 0 PWL(0 0 0.5u 1.0 1.0u 1.0 2.0u 3.2 3u 3.2)
VSETFORCE set_force 0 PWL(0 1.0 0.8u 1.0 0.801u -1.5 0.85u -1.5 0.851u 3.2)
XSETFORCE set_hold set_force set_vdd set_vdd sg13_hv_pmos w=20u l=0.45u ng=1
XSET set_vdd 0 set_hold cenzap

* FIRING THRESHOLD AND LATCH PULL-UP
* Driver and latch on a 1.32 V rail with RC pulled down from the rail by VLAG.
* The same pair then measures the latch's pull-up on HOLD against stage 1,
* with VLAG at zero so that stage 1's NMOS is fully on. First the rail is
* swept down from 2.6 V with the latch set, and hold_dc_v is the rail where
* HOLD falls through half of it. This DC value sits about 10 mV above the hold
* bench's slow ramp. Then the rail is set 0.1 V above hold_dc_v and VFORCE,
* joined to HOLD only for this sweep, takes HOLD from VSS to the rail.
* pullup_ratio is the largest net current that the latch drives into HOLD over
* that sweep, divided by stage 1's current out of HOLD at the same voltage.
VFIRE fire_vdd 0 1.32
VLAG fire_vdd fire_rc 0
XFDRIVER fire_vdd 0 fire_rc fire_hold_driver fire_n2 fire_gate fire_vdd 0 cenzap_driver
XFLATCH fire_vdd 0 fire_hold_latch fire_n2 cenzap_latch
VFDRIVER fire_hold fire_hold_driver 0
VFLATCH fire_hold fire_hold_latch 0
VFORCE fire_force 0 0
RFORCE fire_force fire_hold 1e15
.nodeset v(fire_hold)=2.6

* CLAMP ON-VOLTAGE
VCLAMP clamp_vdd 0 0
XCLAMP clamp_vdd 0 clamp_vdd cenzap_clamp

* CLAMP OFF-CURRENT
VOFF off_vdd 0 PWL(0 0 1u {vdd})
XOFF off_vdd 0 0 cenzap_clamp

.control
tran 0.05n 3u 0 1n
let rc_ratio = v(det_rc)/1.2
meas tran t63 when rc_ratio=0.632 rise=1
let tau_ns = (t63-0.05n)*1e9
echo "tau_ns = $&tau_ns"
meas tran ioff avg i(voff) from=2u to=3u
let clamp_off_na = -ioff*1e9
echo "clamp_off_na = $&clamp_off_na"

let set_level = v(set_hold) - 0.5*v(set_vdd)
meas tran force_level max set_level from=0.81u to=0.85u
meas tran t_set when set_level=0 rise=1 from=1u
meas tran static_set_v find v(set_vdd) at=t_set

dc VLAG 0 1.32 0.002
meas dc firing_lag_v when v(fire_gate)=0.66 rise=1

dc VCLAMP 0 3.5 0.002
let iclamp = -i(vclamp)
meas dc clamp_v_1a33 when iclamp=1.33 rise=1
echo "clamp_v_1a33 = $&clamp_v_1a33"

dc VFIRE 2.6 1.2 -0.001
let hold_margin = v(fire_hold) - 0.5*v(fire_vdd)
meas dc hold_dc_v find v(fire_vdd) when hold_margin=0 fall=1
let ratio_vdd = hold_dc_v + 0.1
alter vfire dc = $&ratio_vdd
alter rforce = 1e-3
dc VFORCE 0 $&ratio_vdd 0.002
let pullup = -i(vflatch)
let pulldown = i(vfdriver)
let pullup_max = vecmax(pullup)
let at_max = pullup ge pullup_max
let pulldown_at_max = vecmax(at_max*pulldown)
let pullup_ratio = pullup_max/pulldown_at_max
echo "pullup_ratio = $&pullup_ratio"
.endc
.end
