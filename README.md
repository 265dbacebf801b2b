# cenzap

cenzap is a power-rail ESD clamp for the 1.2 V core rail of a duty-cycled image sensor on IHP SG13G2. It holds the rail at 4.0 V or less through a 2 kV human-body-model (HBM) zap and stays dark when the power-gated rail wakes in 1 us or is kicked by logic.

A short RC detector (40 ns) fires a three-stage tapered driver, which turns on a 5,000 um clamp NMOS. A CMOS latch then holds the clamp gate high for as long as the pin stays above a hold voltage of about 1.73 V. Because that voltage lies above the highest supply (1.32 V), a false trigger on a powered rail cannot hold, so the detector can be 25 times shorter than the wake-up ramp. A second, higher threshold of the latch (the static set, about 2.3 V) catches the rail when it climbs again after an in-pulse release. The static set is armed only for about 2 us after the latch was last set, so the latch draws nothing but leakage while reset. Every device is thick-oxide (sg13_hv), since every gate sees the clamped rail.

```
            RC               HOLD                 N2               GATE
 detector ─────► stage 1 ─────────┬──► stage 2 ───────┬──► stage 3 ─────► clamp NMOS
 (R, C)          (driver)         │    (driver)       │    (driver)       (5,000 um)
                                  │                   │
                             ┌────┴───────────────────┴────┐
                             │ latch: hold pair, ratio rail │
                             │ sense, armed static set      │
                             └──────────────────────────────┘
 Every block sits between VDD and VSS.
```

| Port | Direction | Use |
|---|---|---|
| VDD | supply | the protected 1.2 V rail |
| VSS | supply | ground |
| HOLD | inout | latch node; left open in single use, tied between instances that share one trigger, and forced by the release testbench |

## Results

Every row of the cenzap specification at the five corners, from the first whole CI run of this circuit (`bash .ci/run` on a clean clone of commit 90ebaa0, whose `signoff run` of each configuration leaves its report in build/signoff/NAME/report.json and its figures in build/signoff/NAME/spec/values.csv). In every run the detector, driver and latch are their extracted layouts (parasitics "c") and the clamp NMOS is its schematic, as the specification's Flow section asks. signoff's values.csv marks these figures "schematic", and its runs name the clamp as the one cell simulated from its schematic; each run's cells.spice holds the three blocks "extracted by Magic". Mismatch rows run 20 fixed-seed samples. The model_agreement row, which came with the model, is from the CI run on a clean clone of commit 74b3d0e, which gave every other figure of the table again. The hold, step and release rows are from the CI run on a clean clone of commit 7d81d71, after those three decks took a coarser time step (see the design notes, Fault run past its time-out); that run gave every other figure of the table again. At the digits shown three hold figures moved by one in the last digit, each by under 0.2 mV: 1.785 V at ss_hot, and the ends of two mismatch spreads (1.726 V at tt and 1.850 V at ss_cold).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|---|
| main_tt: peak rail voltage, 2 kV HBM | 4.0 V max | 2.599 V | | | | | met |
| hbm_peak | 4.0 V max | 2.599 V | 2.630 V | 2.647 V | 2.393 V | 2.309 V | met |
| hbm_peak_stretch | 3.5 V max | as hbm_peak | | | | | met (stretch) |
| hold_voltage: pin voltage at the latch flip | 1.45 to 2.0 V | 1.735 V | 1.827 V | 1.785 V | 1.629 V | 1.528 V | met |
| hold_voltage_mc, 20 samples at tt | 1.45 to 2.0 V | 1.726 to 1.759 V | | | | | met |
| hold_voltage_mc_extremes, 20 samples each | 1.45 to 2.0 V | | 1.817 to 1.850 V | | | 1.519 to 1.552 V | met |
| wakeup: clamp current, 0 to 1.32 V in 1 us | 1000 uA max | 7.90 uA | 8.94 uA | 8.00 uA | 7.11 uA | 7.84 uA | met |
| wakeup_mc, 20 samples at tt | 1000 uA max | 7.85 to 7.93 uA | | | | | met |
| rail_step: 200 mV step in 10 ns, at 1.2 and 1.32 V | 100 uA max | 22.41 uA | 22.37 uA | 22.26 uA | 22.51 uA | 22.13 uA | met |
| release: from 2 us after a 100 ns forced set, 1.32 V | 10,000 nA max | 93 nA | 11 nA | 120 nA | 380 nA | 306 nA | met |
| standby_tt | 50 nA max | 0.16 nA | | | | | met |
| standby_ff, and its 500 nA stretch | 2,000 nA max | | | | 39.3 nA | | met |
| model_agreement: model against transistors, peak at 2 kV | 10 % max | 4.79 % | 3.04 % | 1.77 % | 0.77 % | 0.18 % | met (3 % aim missed at tt and ss_cold) |

The drawn blocks' own configurations, from the same CI run, each with its block extracted and the others as schematics:

| Configuration | Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_wcs | DRC, LVS |
|---|---|---|---|---|---|---|---|---|
| cenzap_detector | detector_tau | 30 to 52 ns | 39.2 ns | 47.0 ns | 47.9 ns | 32.2 ns | 47.9 ns | clean, match |
| cenzap_driver | driver_gate_rise | 5.0 ns max | 3.75 ns | 3.86 ns | 3.98 ns | 3.66 ns | 3.63 ns | clean, match |
| cenzap_latch | latch_static_current, 1.32 V | 5 nA max | 0.0038 nA | 0.0001 nA | 0.019 nA | 0.161 nA | 0.162 nA | clean, match |

The step row's stimulus follows the specification's Test conditions (the 10 ns edges on the source, behind 10 Ohm into 2 nF). The step deck also prints the same step with its edges on the rail node itself (iclamp_stiff_ua): 59.3 to 61.1 uA over the corners, against 22.0 to 22.5 uA on the bench. Both are the IP's displacement current, since the clamp gate stays under 2 mV.

The crossings of the specification's ranges (ss at -20 and 85 C with best-case passives, ff at -20 C, ss at -20 C and 1.32 V) run outside CI with `make crossings` and are recorded in doc/crossings.rst, extracted core and all. The worst figures there: hbm vpeak 2.937 V and hold voltage 1.916 V (1.907 to 1.939 V over 20 mismatch samples), both at ss, -20 C, best-case passives; release 143 nA at ss, 85 C, best-case passives; wakeup 8.94 uA.

## Planted faults

| Fault | Configuration | Must fail | Result in the CI run |
|---|---|---|---|
| tests/faults/divider_short_leg.patch: XRB drawn and netlisted with 9 stripes instead of 19 | cenzap | spec:hold_voltage | caught in the CI runs on commits f4e9546 and 7d81d71: 1.828 to 2.245 V over the five corners, three outside the window |
| tests/faults/weak_release_force.patch: the release force sized for a rail that never collapses | cenzap | spec:release | caught in the CI runs on commits f4e9546 and 7d81d71: no iafter_na printed at any corner |
| tests/faults/stack_pmos_shared_well.patch: XS2 drawn in XS1's n-well | cenzap_latch | lvs | caught |
| tests/faults/model_hbm_resistor.patch: the model's HBM series resistor typed as 1 kOhm | cenzap | spec:model_agreement | caught in the CI runs on commits 74b3d0e, f4e9546 and 7d81d71: 11.2 to 23.4 % over the five corners |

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

The hold pair (XPB, XNB) keeps HOLD at the pin while the rail sense lets it. The sense is a divider of matched rppd stripes (XRA over XRB, 0.63 of HOLD) on the gate of XNA, a 1/2 um NMOS run near its zero-temperature current density against a 260 kOhm rppd load (XRH). The hold point is then one NMOS threshold scaled by a resistor ratio, which spreads less over process and passives than the two thresholds in series of the first circuit. The divider and the load draw current only while HOLD is high.

The static set is a stack of two PMOS diodes (XS1, XS2) into an rhigh load, whose output SET drives the N2 pull-down (XSF) and the pair's set device (XSH) directly, so a re-trigger passes three stages (SET, N2, GATE). A PMOS header (XSE) feeds the stack only while ARMB is low. ARMB is pulled low while HOLD is high and climbs back through a 0.5/100 um PMOS (XAU) against a 150 fF MIM, which disarms the stack about 2 us after the last set. A zap's tail is over by then, and on a powered rail the stack is cut off.

## Layout

The trigger core is drawn by layout/cenzap_core.py, one klayout.db script that places the kit's PCells and writes build/gds/CELL.gds for each block (`make layout`). No GDS is committed. doc/core.png (from layout/plot_core.py, `make picture`) shows the three blocks in their floor plan: the latch as a strip along the bottom, the detector and driver above it.

| Block | Area (CELL.area_um2) | Size | Wiring (CELL.wiring_fF) |
|---|---|---|---|
| cenzap_detector | 1,539 um2 | 38.0 x 40.5 um | 14 fF |
| cenzap_driver | 1,373 um2 | 36.1 x 38.0 um | 150 fF |
| cenzap_latch | 1,827 um2 | 102.6 x 17.8 um | 149 fF |
| trigger core, with 2 um between blocks | | 102.6 x 60.3 um | |

The core fits the 120 x 120 um budget. Of the latch's 149 fF, 84 fF sits on the floating body nets that the extraction gives each resistor; those nets load nothing. In the latch, XRB, XRA and XRH are drawn from one 9.9 um rppd stripe, side by side in one orientation with a shorted dummy stripe at each end, so the divider is a ratio of matched stripes. XNB, XNA and XPB sit side by side in one orientation, and XS1 and XS2 each have their own n-well tied to their source.

![Drawn trigger core](doc/core.png)

## Budgets

The budgets of the cenzap architecture (section Budgets) with simulated values, all with the extracted trigger core. The block figures come from `signoff sim signoff/cenzap.toml blocks --corner C` on the final layout (the blocks bench runs outside CI, since no row reads it), the rest from the CI run above.

| Quantity | Budget | Simulated |
|---|---|---|
| Clamp drain voltage at 1.33 A, Vgs = Vds | 2.7 V or less at ss_hot | 2.46 V at ss_hot, 2.15 to 2.27 V elsewhere |
| GATE at 90 % of the pin after the rail starts to rise | 5 ns or less at ss_cold | 3.88 ns at ss_cold, 3.63 to 3.99 ns over corners |
| Detector tau | 30 to 52 ns | 32.2 ns (ff_hot) to 47.9 ns (ss_hot, ff_hot_wcs), 39.2 ns at tt |
| Latch set, rail start to HOLD at 90 % of the pin (t_hold90_ns) | a third of the detector pulse (11 ns at ff_hot) | 3.20 to 3.54 ns |
| Static set voltage, armed | 1.9 V or more at ff_hot, 2.7 V or less at ss_cold | 2.03 V at ff_hot, 2.54 V at ss_cold, 2.30 V at tt; 2.69 V at the ss, -20 C, best-case crossing |
| Static set above the hold voltage | 0.3 V or more | 0.36 V or more (ff_hot_wcs: 1.89 against 1.53 V) |
| Latch current while reset, 1.32 V | 5 nA or less | 0.16 nA at ff_hot |
| Rail after any release | 3.5 V or less | 2.65 V (ss_hot); 2.94 V at the ss, -20 C, best-case crossing |
| Firing threshold (RC lag) on a 1.32 V rail | 0.45 V or more at ff_hot | 0.71 V at ff_hot, 0.70 V at ff_hot_wcs |
| Hold voltage | 1.45 to 2.0 V with 40 mV to spare, aim 1.72 V | 1.53 to 1.83 V over corners, 1.92 V at the crossings, 1.735 V at tt |
| Clamp gate during wake-up | 0.1 V or less at ff_hot | 0.034 V at ff_hot, 0.040 V at ss_cold and ff_hot_wcs |
| Displacement current on the rail step | 50 uA or less on the bench | 22.5 uA; 61.1 uA with the stiff edge |
| Standby, clamp NMOS | 30 nA at tt, 1.2 uA at ff_hot | 0.13 nA at tt, 33 nA at ff_hot |
| Standby, trigger core | 10 nA at tt, 0.4 uA at ff_hot | 0.03 nA at tt, 6 nA at ff_hot |
| Trigger core area | 120 x 120 um or less | 102.6 x 60.3 um |
| CPU time of one run, one thread | 1 min plain decks, 2 min hbm, 3 min model | 18 s plain decks (hold under the divider fault), 49 s hbm, 80 to 86 s model (CI run on commit f4e9546, the slowest of the recorded runs) |

The latch pull-up against stage 1 at ss_cold (budget: three times stronger) and the re-trigger delay from the static set to 1 A (budget: 1.5 ns) are not measured on their own. The hbm runs cover both through the rail after a release. The static set's mismatch was not run, so its 2.7 V budget "mismatch included" is shown at the corners only. HOLD follows the pin from the first instant of a zap through its pull-ups' capacitance, so t_hold_ns (rail start to HOLD above half the pin) reads 0.44 ns at every corner and the set-time budget is held against t_hold90_ns.

## CPU time

The first whole CI run of this circuit (`bash .ci/run` on a clean clone of commit 90ebaa0 with an empty HOME, 8 cores) took 5 min 24 s. It ran 127 simulations for the rows: in cenzap.toml hbm 5, hold 65 (5 corners, 20 samples at tt, 20 at each of ss_cold and ff_hot_wcs), wakeup 25, step 10 and release 5, standby 2; detector 5, driver 5 and latch 5 in the blocks' own configurations. The two circuit faults reran their rows at five corners each, 10 runs more, and the layout fault reran the latch's LVS. Times were taken from the time stamps of each run's deck and log under build/signoff, with eight runs side by side: the longest hbm run took 43 s, the longest plain deck 47 s (release under a fault), and the rows' runs added up to 1,610 s. signoff reported 190 s for the rows of cenzap.toml and 58 s for its faults.

The CI run on a clean clone of commit 74b3d0e, which added the model bench (5 runs) and the model fault (5 more), took 9 min 32 s with an empty HOME. Each model run took 65 to 68 s (driver block 15 s, latch block 9 s, re-trigger block 4 s, the 2 kV transistor run 33 s and the model 5 s at tt), and signoff reported 251 s for the rows of cenzap.toml and 193 s for its faults. A run on a clean clone of commit 1ce82f2 after a Makefile and comment change gave the same figures and verdicts in 9 min 28 s, and the last, on commit 1a0e9df after a tidy-up of the model code whose peaks are identical, in 9 min 48 s.

The project's own CI then failed on commit 856004c, because two hold runs under the divider fault had not finished within their minute on its machine (47 s at tt here). The hold deck now stops after the first release, and the hold, step and release decks take a 10 ns maximum step. The CI run on a clean clone of commit f4e9546 (empty HOME, 8 cores) passed in 9 min 15 s. signoff reported 166 s for the rows of cenzap.toml and 265 s for its faults. The longest plain deck took 18 s (hold under the divider fault, 11 s without a fault), the longest hbm run 49 s and the model runs 80 to 86 s, with eight runs side by side. The last CI run, on a clean clone of commit 7d81d71 after documentation changes, gave every figure of the Results table and caught the same three faults, in 5 min 12 s (empty HOME, 8 cores): 99 s for the rows and 137 s for the faults, the longest plain deck 11 s (hold under the divider fault), hbm 26 s and model 41 to 51 s (times read from the run folders' file dates).

A second whole CI run on a clean clone of commit 77fce32, after comment and documentation changes and a layout-script change whose drawn geometry is unchanged (checked by XOR of the three GDS files), gave the same figures for every row in 6 min 17 s, a third on commit e5ea544, after comments beside the latch's devices, gave them again in 6 min 0 s, and the last, on commit feeae83 after a layout-script change with the same drawn geometry, in 5 min 26 s.

## Use

On a fresh machine of the project's kind, from the project root:

```
bash .ci/setup && make typ     # installs, then runs every bench at the typical corner
bash .ci/run                   # installs, then passes the tests (make test)
```

`make layout` draws the trigger core into build/gds, `make corners` runs the whole sign-off of signoff/cenzap.toml at every corner, and `make model` runs the model bench at every corner with the model's curve. Outside CI, `make crossings` runs the crossings (doc/crossings.rst), `make hbm-sweep` runs 0.5 to 4 kV on transistors and the model at every corner (doc/hbm_sweep.rst, doc/hbm_sweep.png, about 6 min on 8 cores), and `make datasheet` makes the runs behind the datasheet's curves and draws them with doc/curves.py (doc/datasheet_*.png, about 12 min at two jobs). `make picture` redraws doc/core.png. `make test` draws the layout, runs the unit tests (pytest) and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Tools

- ngspice 45 with OSDI, KLayout, Magic, Netgen and the IHP SG13G2 kit under PDK_ROOT, from the machine image. The layout script runs in a Python with the klayout module ($PYTHON_EXE, else python3).
- signoff, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), installed into build/venv by .ci/setup. The model and the measurements use numpy and scipy, and matplotlib draws the datasheet's curves and the HBM sweep's plot.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| benches/ | ngspice testbenches, the HBM source and its calibration deck, the waveform measurements (measure.py), the HBM sweep's collector (hbm_sweep.py) and the crossing corners |
| model/ | the model (cenzap_model.py), its block runs (blocks/, blocks.py) and its command bench (bench.py) |
| layout/ | the klayout.db script that draws the detector, driver and latch, and the script of the core's picture |
| signoff/ | cenzap.toml (kind models), one analog configuration for each drawn block, the locked limits copies, and the pending list |
| tests/ | pytest for the measurements, the HBM source, the model and the HBM sweep, test inputs (cases/), and the planted faults (faults/) |
| doc/ | the datasheet and its curves (curves.py), the design review table, the design notes, the crossings, the HBM sweep and the picture of the drawn core |

## Not done yet

signoff/pending is empty: every row of the specification is met at every corner. The model's 3 % aim is not met at every corner (see Results). Not characterised are the drawn clamp NMOS, negative HBM, CDM, latch-up and tied HOLD pins, as the datasheet lists.
