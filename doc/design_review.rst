Design review
=============

Each finding below comes from the review of the plan before design work, which had only the specification and the plan and worked each case by hand at the worst corner. The plan was changed as stated. The results are schematic figures from the first whole CI run (``bash .ci/run``, which runs ``signoff run signoff/cenzap.toml``) unless another run is named. Nothing is drawn yet, so no result comes from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 23 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - D1
     - 2 kV at ss_cold: the latch lets go at the hold voltage with 0.8 A still flowing, the rail jumps 0.4 V and climbs 0.43 V/ns, and a 5 ns set path would let it pass 5 V.
     - blocks hbm_peak
     - The static set pulls N2 low directly (XSF) and sets the pair (XSH), near 2.3 V. A 24 fF capacitor (XC3) lets the set node follow a fast re-rise. The hbm bench prints vpeak_first, vpeak_after_release and releases.
     - hbm at every corner, ss_cold and ss_hot among them.
     - Met. vpeak_after_release 3.07 V at ss_cold, 3.05 V at ss_hot, 9 to 11 releases. The ss_cold crossing with best-case passives is not run yet (pending: crossings).
   * - D2
     - release at ff_hot: the rail collapses to about 0.8 V and a force PMOS sized for 1.32 V loses to stage 1.
     - bench measures the wrong thing
     - The force PMOS gate is driven to -1.5 V and the bench prints hold_force_min.
     - release at every corner.
     - hold_force_min 1.003 to 1.008. The fast-transistor, worst-case-passive crossing is not run yet (pending: crossings).
   * - D3
     - hold at ss_cold: taken at the GATE half-point, the pin has risen by the collapsing bus drop and reads above 2.0 V.
     - blocks hold_voltage
     - vhold is the pin voltage when HOLD falls through half the pin voltage. The bench also prints vhold_rail and vpin_gate_half.
     - hold at every corner; tests/test_measure.py holds a waveform whose pin steps up 0.18 V after HOLD falls.
     - Met. vhold 1.916 V at ss_cold (vpin_gate_half 2.104 V), 1.506 V at ff_hot (1.634 V). The step test passes.
   * - D4
     - About 70 runs at 2 min each do not fit the CI time on 8 cores.
     - plan contradicts itself
     - Per-run budgets of 1 min for plain decks and 2 min for hbm, set as each bench's minutes.
     - Run count and run times of the first whole CI run, recorded in the README.
     - Met. 66 runs for the rows and 8 for the faults, longest 10.1 s (hbm); the whole .ci/run took 47 s on 8 cores.
   * - D5
     - wakeup at ff_hot: 0.25 V on the clamp gate lets 50 to 250 uA through.
     - erodes the wake-up margin
     - The gate must stay at 0.1 V or less. A 20 kOhm bleed (XRG) holds it while no device has a threshold yet.
     - wakeup at every corner prints gate_max.
     - Met. gate_max 0.033 V at ff_hot, 0.039 V at ss_cold (0.13 V and 0.23 V before the bleed, see the design notes).
   * - D6
     - 2 kV at ss_cold: a static set that only pulls N2 low cycles the clamp around the static set, and the rail reaches 3.9 V.
     - erodes hbm_peak margin
     - The static set also pulls HB low (XSH), which sets the pair, so each re-trigger holds until the pin is under the hold voltage.
     - hbm at ss_cold with vpeak_after_release and vpin_min_retrigger.
     - Met. vpin_min_retrigger 0.94 V at ss_cold, below the hold voltage, so each re-trigger ran to a release.
   * - D7
     - A three-threshold static set near 2.5 V spreads from 2.14 to 2.86 V with mismatch.
     - erodes the after-release budget
     - Static set 1.9 V or more at ff_hot, 2.7 V or less at ss_cold, 0.3 V or more above the hold voltage. Two long PMOS diodes with an rhigh load, whose negative temperature coefficient counters the thresholds.
     - hbm at ss_cold, step at ff_hot with vdd 1.32 V, and the blocks bench (``signoff sim signoff/cenzap.toml blocks --corner C``).
     - Met at the corners. Static set 2.10 V at ff_hot, 2.58 V at ss_cold; step 21.9 uA at ff_hot, 1.32 V. Mismatch of the static set is not run yet (pending: crossings).
   * - D8
     - A 5 ns set budget at 2.0 V sits at the ss_cold release point, where the pair barely regenerates.
     - plan contradicts itself
     - The set time is budgeted at each corner at the pin voltage of a 2 kV zap, against a third of that corner's detector pulse.
     - hbm at every corner prints t_hold_ns and t_gate90_ns; hold at ff_hot.
     - Met. t_hold_ns 2.7 to 3.2 ns against 11 ns or more; t_gate90_ns 4.4 ns at ss_cold.
   * - D9
     - A release run whose force collapsed would still report a passing iafter_na.
     - bench measures the wrong thing
     - The release deck prints iafter_na only when hold_force_min is 0.5 or more.
     - The planted fault tests/faults/weak_release_force.patch (a weak force device in a copy) must fail spec:release.
     - Caught in ``signoff run``: the row gives no value at any corner.

The review also raised reading the hold row at the rail node, and that reading was not taken. The hold voltage stays at the IP's pin, because the latch senses the pin and a false trigger dies only if the pin threshold lies above 1.32 V. The hold bench prints vhold_rail beside vhold.
