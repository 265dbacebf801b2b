# cenzap

cenzap is a power-rail ESD clamp for the 1.2 V core rail of a duty-cycled image sensor on IHP SG13G2. It holds the rail at 4.0 V or less through a 2 kV human-body-model (HBM) zap and stays dark when the power-gated rail wakes in 1 us or is kicked by logic.

A short RC detector (40 ns) fires a three-stage tapered driver, which turns on a 5,000 um clamp NMOS. A CMOS latch then holds the clamp gate high for as long as the pin stays above a hold voltage of about 1.72 V. Because that voltage lies above the highest supply (1.32 V), a false trigger on a powered rail cannot hold, so the detector can be 25 times shorter than the wake-up ramp. A second, higher threshold of the latch (the static set, about 2.3 V) catches the rail when it climbs again after an in-pulse release. Every device is thick-oxide (sg13_hv), since every gate sees the clamped rail.

```
            RC               HOLD                 N2               GATE
 detector ─────► stage 1 ─────────┬──► stage 2 ───────┬──► stage 3 ─────► clamp NMOS
 (R, C)          (driver)         │    (driver)       │    (driver)       (5,000 um)
                                  │                   │
                             ┌────┴───────────────────┴────┐
                             │ latch: hold pair, rail sense │
                             │ and static set on HOLD, N2   │
                             └──────────────────────────────┘
 Every block sits between VDD and VSS.
```

| Port | Direction | Use |
|---|---|---|
| VDD | supply | the protected 1.2 V rail |
| VSS | supply | ground |
| HOLD | inout | latch node; left open in single use, tied between instances that share one trigger, and forced by the release testbench |

## Results

Every row of the cenzap specification over the four corners, from the first whole CI run (`bash .ci/run`, whose `signoff run signoff/cenzap.toml` leaves its report in build/signoff/cenzap/report.json; `make corners` runs the same). All figures come from the schematic: the four leaf blocks are simulated from their SPICE netlists with estimated wire loads, and nothing is drawn yet. Mismatch rows run 20 fixed-seed samples at tt.

| Row | Limit | Worst | Corner | Status | Source |
|---|---|---|---|---|---|
| main_tt: peak rail voltage, 2 kV HBM, tt | 4.0 V max | 3.008 V | tt | met | schematic |
| hbm_peak: peak rail voltage, 2 kV HBM | 4.0 V max | 3.068 V | ss_cold | met on the schematic; extracted trigger core pending | schematic |
| hbm_peak_stretch | 3.5 V max | 3.068 V | ss_cold | met (stretch) | schematic |
| hold_voltage: pin voltage at the latch flip | 1.45 to 2.0 V | 1.506 V (low), 1.916 V (high) | ff_hot, ss_cold | met | schematic |
| hold_voltage_mc | 1.45 to 2.0 V | 1.705 to 1.746 V | tt, 20 samples | met | schematic |
| wakeup: clamp current, 0 to 1.32 V in 1 us | 1000 uA max | 10.96 uA | ss_cold | met | schematic |
| wakeup_mc | 1000 uA max | 9.58 uA | tt, 20 samples | met | schematic |
| rail_step: clamp current, 200 mV step in 10 ns | 100 uA max | 22.0 uA | ff_hot, 1.2 V | met | schematic |
| release: clamp current from 2 us after a 100 ns forced set | 10,000 nA max | 132 nA | ff_hot | met | schematic |
| standby_tt | 50 nA max | 9.1 nA | tt | met | schematic |
| standby_ff | 2,000 nA max | 132 nA | ff_hot | met | schematic |
| standby_ff_stretch | 500 nA max | 132 nA | ff_hot | met (stretch) | schematic |
| model_agreement | 10 % max | none | none | pending: no model yet | none |

The step and wake-up currents are displacement current of the IP's own capacitance, since the clamp gate stays under 0.04 V in both. Of the 132 nA of standby at ff_hot, the clamp NMOS draws 33 nA (blocks bench) and the trigger core the rest.

## Budgets

The budgets of the cenzap architecture (section Budgets) with simulated values. Block figures come from `signoff sim signoff/cenzap.toml blocks --corner C` at each corner, the rest from the hbm, wakeup and step runs of that CI run. All are schematic figures.

| Quantity | Budget | Simulated |
|---|---|---|
| Clamp drain voltage at 1.33 A, Vgs = Vds | 2.7 V or less at ss_hot | 2.46 V at ss_hot, 2.15 to 2.27 V elsewhere |
| GATE at 90 % of the pin after the rail starts to rise | 5 ns or less at ss_cold | 4.40 ns at ss_cold, 4.14 to 4.52 ns over corners |
| Detector tau | 30 to 52 ns | 32.1 ns (ff_hot) to 47.9 ns (ss_hot), 39.2 ns at tt |
| Latch set, rail start to HOLD above half the pin | a third of the detector pulse (11 ns at ff_hot) | 2.7 to 3.2 ns |
| Static set voltage | 1.9 V or more at ff_hot, 2.7 V or less at ss_cold | 2.10 V at ff_hot, 2.58 V at ss_cold, 2.35 V at tt |
| Static set above the hold voltage | 0.3 V or more | 0.57 V or more (ss_hot) |
| Rail after any release | 3.5 V or less | 3.07 V (ss_cold) |
| Firing threshold (RC lag) on a 1.32 V rail | 0.45 V or more at ff_hot | 0.66 V at ff_hot |
| Hold voltage | 1.45 to 2.0 V, aim 1.72 V | 1.51 to 1.92 V, 1.72 V at tt |
| Clamp gate during wake-up | 0.1 V or less at ff_hot | 0.033 V at ff_hot, 0.039 V at ss_cold |
| Displacement current on the rail step | 50 uA or less | 22 uA |
| Standby, clamp NMOS | 30 nA at tt, 1.2 uA at ff_hot | 0.13 nA at tt, 33 nA at ff_hot |
| Standby, trigger core | 10 nA at tt, 0.4 uA at ff_hot | 9.0 nA at tt, 99 nA at ff_hot |
| Trigger core area | 120 x 120 um or less | not drawn yet |
| CPU time of one run, one thread | 1 min plain decks, 2 min hbm | 4.4 s plain decks, 10.1 s hbm |

The latch pull-up against stage 1 at ss_cold (budget: three times stronger) and the re-trigger delay from the static set to 1 A (budget: 1.5 ns) are not measured on their own yet. The hbm run covers both through the rail after a release.

## CPU time

The first whole CI run (`bash .ci/run` on a clean clone, 8 cores) ran 66 simulations for the rows: hbm 4, hold 24, wakeup 24, step 8, release 4 and standby 2, each on one thread. The two planted faults reran the release row at the four corners each, 8 runs more. The longest run took 10.1 s (hbm) and the longest plain deck 4.4 s (release), against budgets of 2 min and 1 min. The rows took 172 s of CPU in all. signoff reported 24 s of wall time for the rows and 8 s for the faults, and the whole .ci/run took 47 s. Run times were taken from the time stamps of each run's deck and log in build/signoff/cenzap/spec, since report.json gives only each check's total.

## Use

On a fresh machine of the project's kind, from the project root:

```
bash .ci/setup && make typ     # installs, then runs every bench at the typical corner
bash .ci/run                   # installs, then passes the tests (make test)
```

`make corners` runs the whole sign-off at every corner. `make test` runs the unit tests (pytest), `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Tools

- ngspice 45 with OSDI and the IHP SG13G2 kit under PDK_ROOT, from the machine image.
- signoff, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- Python 3 with numpy and pytest (requirements.txt), installed into build/venv by .ci/setup.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| benches/ | ngspice testbenches, the HBM source and its calibration deck, and the waveform measurements (measure.py) |
| signoff/ | cenzap.toml, the locked limits copy, and the pending list |
| tests/ | pytest for the measurements and the HBM source, and the planted faults (faults/) |
| doc/ | the design review table and the design notes |

## Not done yet

Every item stands in signoff/pending with its reason.

- The detector, driver and latch are not drawn, so no row has run on the extracted trigger core.
- The Python model, its command bench and the model_agreement row.
- The layout fault and the model fault.
- `make hbm-sweep` (0.5 to 4 kV on transistors) and the datasheet.
- The crossings, and 20 mismatch samples of hold at ss_cold and ff_hot, outside CI.
