# cenzap

cenzap is a power-rail ESD clamp for the 1.2 V core rail of a duty-cycled image sensor on IHP SG13G2, drawn as one macro of 80 x 188.5 um. It holds the rail at 4.0 V or less through a 2 kV human-body-model (HBM) zap of either polarity into a discharged rail, and stays dark when the power-gated rail wakes in 1 us or is kicked by logic.

A short RC detector (40 ns) fires a three-stage tapered driver, which turns on a 5,000 um clamp NMOS. A CMOS latch then holds the clamp gate high for as long as the pin stays above a hold voltage of about 1.73 V. Because that voltage lies above the highest supply (1.32 V), a false trigger on a powered rail cannot hold, so the detector can be 25 times shorter than the wake-up ramp. A second, higher threshold of the latch (the static set, about 2.3 V) catches the rail when it climbs again after an in-pulse release; it is armed only for about 2 us after the latch was last set, so the latch draws nothing but leakage while reset. The kit's diodevss_4kv carries a negative zap (VSS driven above VDD). Every device is thick-oxide (sg13_hv), since every gate sees the clamped rail.

```
            RC               HOLD                 N2               GATE
 detector ─────► stage 1 ─────────┬──► stage 2 ───────┬──► stage 3 ─────► clamp NMOS
 (R, C)          (driver)         │    (driver)       │    (driver)       (5,000 um)
                                  │                   │
                             ┌────┴───────────────────┴────┐       reverse path (diodevss_4kv)
                             │ latch: hold pair, ratio rail │
                             │ sense, armed static set      │
                             └──────────────────────────────┘
 Every block sits between VDD and VSS.
```

| Port | Direction | Use |
|---|---|---|
| VDD | inout, power | the protected 1.2 V rail; TopMetal2 pin, 74 um along the bottom edge, 6 um deep |
| VSS | inout, ground | ground; TopMetal1 pin, 73.3 um along the bottom edge, 4 um deep |
| HOLD | inout, signal | latch node on Metal3 at the left edge (y 80.2 to 80.6 um); left open in single use, tied between instances that share one trigger, and forced by the release testbench |

## Results

Every row at the five corners, from the CI run on a clean clone of commit ccf053f (`bash .ci/run` with an empty HOME, exit 0; its time is under CPU time below; each configuration's figures are in build/signoff/NAME/spec/values.csv). In signoff/cenzap.toml the detector, driver, latch and reverse path are their drawn layouts (parasitics "c"; the reverse path through the project's own netlist, since Magic cannot extract the kit's ESD diode) and the clamp NMOS is its schematic, one 20 um finger with m = 250 and the drawn clamp's junctions. The macro row runs on the whole drawn macro, extracted, the clamp as its 250 fingers. Mismatch rows run 20 fixed-seed samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | Netlist |
|---|---|---|---|---|---|---|---|
| main_tt, hbm_peak: peak rail voltage, 2 kV HBM (stretch 3.5 V met) | 4.0 V max | 2.559 V | 2.585 V | 2.595 V | 2.323 V | 2.304 V | drawn leaves |
| hbm_peak_negative: largest rail voltage in magnitude, -2 kV | 4.0 V max | 1.149 V | 1.196 V | 1.087 V | 1.087 V | 1.087 V | drawn leaves |
| ip_hbm_peak (cenzap_macro): peak rail voltage, 2 kV | 4.0 V max | 2.585 V | 2.628 V | 2.618 V | 2.338 V | 2.304 V | drawn macro |
| hold_voltage | 1.45 to 2.0 V | 1.730 V | 1.828 V | 1.782 V | 1.610 V | 1.518 V | drawn leaves |
| hold_voltage_mc, hold_voltage_mc_extremes | 1.45 to 2.0 V | 1.708 to 1.743 V | up to 1.841 V | | | from 1.497 V | drawn leaves |
| wakeup (wakeup_mc 10.30 to 10.46 uA at tt) | 1000 uA max | 10.39 uA | 12.05 uA | 10.32 uA | 9.08 uA | 9.995 uA | drawn leaves |
| rail_step, worse of 1.2 and 1.32 V | 100 uA max | 28.82 uA | 28.76 uA | 28.70 uA | 28.93 uA | 28.54 uA | drawn leaves |
| release, 1.32 V through 10 Ohm | 10,000 nA max | 93 nA | 11 nA | 120 nA | 380 nA | 306 nA | drawn leaves |
| release_at_rating (the project's own row), 1.45 V, bus alone and through 10 Ohm | 10,000 nA max | 182, 178 nA | 42, 42 nA | 203, 202 nA | 549, 539 nA | 446, 440 nA | drawn leaves |
| standby_tt, standby_ff (and its 500 nA stretch) | 50 nA, 2,000 nA max | 0.16 nA | | | 39.5 nA | | drawn leaves |
| model_agreement | 10 % max | 6.11 % | 1.74 % | 0.13 % | 1.31 % | 0.003 % | model against drawn leaves |
| clamp_on_voltage (cenzap_clamp), 1.33 A, gate on drain | 2.7 V max | 2.179 V | 2.266 V | 2.458 V | 2.146 V | 2.146 V | drawn clamp |
| reverse_forward_voltage (cenzap_reverse), 1.33 A | 1.5 V max | 0.902 V | 0.949 V | 0.843 V | 0.843 V | 0.843 V | drawn reverse path |
| detector_tau (cenzap_detector) | 30 to 52 ns | 39.2 ns | 47.0 ns | 47.9 ns | 32.2 ns | 47.9 ns | drawn detector |
| driver_gate_rise (cenzap_driver) | 5.0 ns max | 3.88 ns | 3.99 ns | 4.10 ns | 3.78 ns | 3.75 ns | drawn driver |
| latch_static_current (cenzap_latch), 1.32 V | 5 nA max | 0.0045 nA | 0.0001 nA | 0.027 nA | 0.235 nA | 0.235 nA | drawn latch |

All seven configurations end in SIGNOFF PASS, with zero DRC errors and an LVS match for every drawn cell and for the macro, whose LEF passes signoff's lef check. The macro's hbm runs converge to their operating point with no fallback. On the drawn macro the clamp gate reaches 90 % of the pin 3.74 to 4.10 ns after the rail starts to rise (4.01 ns at ss_cold against the 5 ns budget) and the re-trigger delay is 0.59 ns at ss_cold against its 1.5 ns budget (``signoff sim signoff/cenzap_macro.toml hbm`` at the five corners, the same netlists). The wake-up and rail-step figures are of the drawn leaves with the clamp NMOS as its schematic. The whole drawn macro adds its planes' capacitance between VDD and VSS and draws more displacement current on both testbenches than these figures. Extraction gives capacitance only, so none of these figures includes metal resistance, which make layout computes (Layout below). VDD is rated at 1.45 V at most (datasheet, Absolute maximum ratings). The model misses its 3 % aim at tt. The hold voltage sits at 1.730 V at tt, not its 1.72 V aim, so that the ff_hot_wcs samples keep 40 mV to 1.45 V.

The crossings (ss at -20 and 85 C with best-case passives, ff at -20 C, ss at -20 C and 1.32 V) run outside CI with `make crossings` and are recorded in doc/crossings.rst. Their worst figures: 2 kV peak 2.904 V, hold voltage 1.910 V (1.888 to 1.924 V over 20 samples), both at ss, -20 C, best-case passives.

## Planted faults

| Fault | Configuration or test | Must fail | Result in the CI run on ccf053f |
|---|---|---|---|
| tests/faults/divider_short_leg.patch: XRB drawn and netlisted short by half its stripes | cenzap | spec:hold_voltage | caught |
| tests/faults/weak_release_force.patch: the release force sized for a rail that never collapses | cenzap | spec:release | caught |
| tests/faults/model_hbm_resistor.patch: the model's HBM series resistor typed as 1 kOhm | cenzap | spec:model_agreement | caught |
| tests/faults/stack_pmos_shared_well.patch: XS2 drawn in XS1's n-well | cenzap_latch | lvs | caught |
| tests/faults/macro_gate_via_missing.patch: the via array from the driver's GATE spine left out of the macro | cenzap_macro | lvs | caught |
| tests/faults/stage3_on_sense_lines.patch: the macro's stage 3 via stacks left out and VDD3, VSS3 joined to the sense-line rails | tests/test_layout_feeds.py | make layout's stage 3 feed check | refused: the VDD3 feed has no via stack from the plane to its rail |

## Model

model/cenzap_model.py predicts the rail voltage through an HBM zap. The HBM network (100 pF, 1.5 kOhm, 5 ns edge) drives the rail node, which carries the 2 nF decoupling with its 0.5 Ohm and reaches the IP through the 0.2 Ohm bus. The clamp NMOS is its measured current against drain and gate voltage, and the pin is solved from the rail's node equation at each 10 ps step. The trigger core is a set of figures: the detector's time constant, the RC level under which stage 1 fires (a line in the pin), a firing delay and the gate's rise time constant, the hold voltage and the release delay after the pin falls under it, the gate's fall time constant, and the static set as a line in the pin's slope, armed once the latch has been set. The model carries the latch state, so a zap at 2 kV gives a train of releases and re-triggers as on transistors.

Every figure comes from block runs at the same corner, made by one command bench, `model` (model/bench.py), through signoff's header and netlist for that corner, so the drawn blocks are their extracted netlists:

| Block run (model/blocks/) | Figures |
|---|---|
| clamp.sp | clamp NMOS current, drain 0 to 8 V by 50 mV, gate 0 to 5 V by 0.25 V |
| detector.sp | time constant of the step response |
| driver.sp | firing level at 1.4 and 1.9 V, gate rise into the clamp, and the gate's lag on a 0.4 V/ns rail edge, to which the firing delay is fitted |
| latch.sp | hold voltage and release delay from falls at 6 and 2.5 V/us, static set on a 4 V/us ramp and its delay on a 0.44 V/ns one |
| retrigger.sp | pin level and slope at the first re-trigger, the whole IP behind 50 Ohm and the bench rail |

The same run then simulates benches/hbm.sp at 2 kV on transistors and prints peak_error_pct, the model's peak against the transistors' in percent, with both peaks and both release counts. `make model` also draws the model's curve from 0.5 to 4 kV at each corner into build/model. Nothing is shared between runs.
## Latch

The hold pair (XPB, XNB) keeps HOLD at the pin while the rail sense lets it. XPB (16/0.45 um) beats stage 1's XN1 (0.3/2.4 um) by 3.9 to 4.6 times 0.1 V above the hold point (blocks bench, pullup_ratio), so the sense alone sets the flip. The sense is a divider of matched rppd stripes (XRA over XRB, 16/27 of HOLD) on the gate of XNA, a 1/2 um NMOS run near its zero-temperature current density against a 221 kOhm rppd load (XRH). The divider and the load draw current only while HOLD is high.

The static set is a stack of two PMOS diodes (XS1, XS2) into an rhigh load, whose output SET drives the N2 pull-down (XSF) and the pair's set device (XSH) directly. A PMOS header (XSE) feeds the stack only while ARMB is low, about 2 us after the latch was last set. The hbm deck prints the re-trigger delay, from the pin crossing the static set to the clamp current back at half its value at the release: 0.74 ns at ss_cold against its 1.5 ns budget.

## Layout

The layout scripts place the kit's PCells with klayout.db, one file a block as in cells/ (layout/cenzap_detector.py, cenzap_driver.py, cenzap_latch.py, cenzap_clamp.py with the zap path's resistance, cenzap_reverse.py), the shared rules, helpers, resistances and pulse ratings in layout/common.py, and the macro in layout/cenzap.py, which writes build/gds/CELL.gds for each leaf and for the macro, cenzap (`make layout`). It then writes the project's own netlists of the cells with the kit's ESD diode (layout/extract_own.py, Magic plus the diode, each poly resistor's body capacitance given to its terminals) and the macro's LEF (layout/write_lef.py, Magic, with each pin's direction and use). No GDS is committed.

| Cell | Size | Placed in the macro at (lower left corner) |
|---|---|---|
| cenzap_clamp | 80.0 x 71.8 um | 0, 0: the bottom, along the pin edge |
| cenzap_reverse | 22.3 x 46.05 um | 28.2, 82.2 um: on its side, above the n-well ring |
| cenzap_latch | 102.6 x 17.8 um | 6.5, 82.2 um: on its side, the left column |
| cenzap_driver | 39.9 x 40.5 um | 28.2, 105.5 um: above the reverse path |
| cenzap_detector | 38.0 x 40.5 um | 28.2, 148.0 um: at the top |
| cenzap | 80.0 x 188.51 um | |

The clamp is three rows of 20 um fingers (84, 84 and 82), each in a p+ guard ring on VSS, with every source and drain strapped up to a VSS TopMetal1 and a VDD TopMetal2 plane and the gate strapped along both ends of each row. An n-well ring on VDD runs across the whole width above the clamp, tied to the VDD plane, to collect the electrons that the clamp's sources inject before they reach the core's n-wells. The latch and the driver's stages 1 and 2 take VDD and VSS from sense lines in the side channels, tapped at the pins. The driver's stage 3, which charges the clamp's gate, has its own supply (VDD3 and VSS3 in cells/cenzap_driver.spice) fed from the planes through via stacks. In the latch, XRA and XRB are interleaved stripe by stripe on one 0.68 um pitch as a common centroid, BABABBABABBABABABBABABBABAB, with a shorted dummy at each end and XRH beside them.

Extraction gives capacitance only, so `make layout` computes the metal resistance of every path that carries pulse or supply current from the drawn geometry, with the maximum sheet and cut resistances of the process specification (equal to the kit's technology LEF). It holds every strap and cut array on those paths to a pulse rating, written beside it, and fails on a cut array over its rating or a stage 3 feed over 1 Ohm.

| Path | Resistance | Budget |
|---|---|---|
| Zap path through the clamp, VDD pin to VSS pin | 0.071 Ohm | 0.1 Ohm |
| Negative zap path through the reverse path | 0.189 Ohm | 0.1 Ohm, missed (signoff/pending) |
| Stage 3 supply, VDD3 and VSS3 | 0.278 Ohm, 0.540 Ohm | 1 Ohm each |
| VDD sense line to the latch, to stages 1 and 2 | 26.6 Ohm, 31.4 Ohm | printed |
| VSS sense line to the latch, to stages 1 and 2 | 23.7 Ohm, 22.8 Ohm | printed |

![Drawn macro](doc/macro.png)

## CPU time

The CI run on ccf053f took 19 min 54 s on 8 cores with an empty HOME (`bash .ci/run`, setup and make layout included), and a second clean-clone run of the same make test on d93707b, whose later commits change only documents and a layout-script refactor, took 20 min 31 s, so CI sits at its 20 minutes rather than under them (signoff/pending, ci_time). The model fault's copy is the last to finish: its model runs took 133 to 287 s each. make test runs signoff/cenzap.toml on 5 cores beside the six drawn-block configurations, one after another on 3 cores. The sign-off made 167 simulations for the rows, besides the planted faults' reruns. The longest runs are the macro's hbm runs on the whole extracted IP (195 to 210 s each, bench minutes 5), the hbm runs of signoff/cenzap.toml (up to 104 s, bench minutes 2) and the model runs (about 70 s, minutes 3). With 6 and 3 cores the same run took 13 min 45 s, but the hbm runs of signoff/cenzap.toml then reached 116 s, too close to their 2 minutes, so that split was not kept. The hbm deck's 2 us run at a 0.05 ns step is what sets its time.

## Use

On a fresh machine of the project's kind, from the project root:

```
bash .ci/setup && make typ     # installs, then runs every bench at the typical corner
bash .ci/run                   # installs, then passes the tests (make test)
```

`make layout` draws every leaf and the macro into build/gds, writes the project's own netlists of the cells that hold the kit's ESD diode (build/extracted_own) and the macro's LEF (build/lef/cenzap.lef), and prints the metal resistance of the zap paths and of the trigger core's feeds (build/layout.log); `make corners` runs the whole sign-off of signoff/cenzap.toml at every corner, and `make model` runs the model bench at every corner with the model's curve. Outside CI, `make crossings` runs the crossings (doc/crossings.rst), `make hbm-sweep` runs 0.5 to 4 kV on transistors and the model, and -2 and -4 kV on transistors, at every corner (doc/hbm_sweep.rst, doc/hbm_sweep.png, about 9 min on 8 cores), `make datasheet` makes the runs behind the datasheet's curves and draws them with doc/curves.py (doc/datasheet_*.png, about 5 min at 8 jobs), and `make overvoltage` finds, at every corner, the lowest supply from which a forced set no longer lets go (doc/overvoltage.rst, about 14 min at 3 jobs). `make tlp` runs the transmission-line pulse curve, which `make datasheet` draws. `make picture` redraws doc/core.png and doc/macro.png. `make test` draws the layout, runs the unit tests (pytest) and `signoff run` on each configuration in signoff/, and prints signoff/pending.
## Tools

- ngspice 45 with OSDI, KLayout, Magic, Netgen and the IHP SG13G2 kit under PDK_ROOT, from the machine image. The layout script runs in a Python with the klayout module ($PYTHON_EXE, else python3).
- signoff, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), installed into build/venv by .ci/setup. The model and the measurements use numpy and scipy, and matplotlib draws the datasheet's curves and the HBM sweep's plot.
## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| benches/ | ngspice testbenches, the HBM source and its calibration deck, the waveform measurements (measure.py), the HBM sweep's collector (hbm_sweep.py), the overvoltage sweep (overvoltage.py) and the crossing corners |
| model/ | the model (cenzap_model.py), its block runs (blocks/, blocks.py) and its command bench (bench.py) |
| layout/ | the klayout.db scripts that draw every leaf and the macro, one file a block with the shared rules in common.py, the own-netlist writer for the cells with the kit's ESD diode (extract_own.py) and the LEF writer (write_lef.py), both through one Magic batch runner (magic_batch.py), and the scripts of the pictures |
| signoff/ | cenzap.toml (kind models), one analog configuration for each drawn block, the locked limits copies, and the pending list |
| tests/ | pytest for the measurements, the HBM source, the model, the HBM and overvoltage sweeps, the own-netlist writer, the LEF and the layout's feed check, test inputs (cases/), and the planted faults (faults/) |
| doc/ | the datasheet and its curves (curves.py), the design review table, the design notes, the crossings, the HBM and overvoltage sweeps and the pictures of the drawn core and macro |

## Not done yet

signoff/pending holds two items. One is CI's time (CPU time above). The other is the reverse path's metal resistance, 0.189 Ohm with the maximum sheet and cut resistances against the 0.1 Ohm of the zap path budget. Three recorded drawings gave 0.279, 0.200 and 0.118 Ohm with typical figures, and the last of them is the 0.189 Ohm with the maximum figures. It is printed, not simulated, and adds 0.24 V to a negative 2 kV zap that reaches 1.20 V on transistors. The shared trigger, cenzap beside the kit's supply pad, the model as an integrator's tool and the I/O rail clamp are later work.
