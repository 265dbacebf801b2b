Design review
=============

Findings D1 to D9 come from the review of the plan before design work, which had only the specification and the plan and worked each case by hand at the worst corner. Findings R1 to R5 come from the review of the first whole circuit, which read its netlists and ran scratch copies of its benches at the corners and at six crossings. R6 to R11 come from the review of the drawn trigger core, the model and the datasheet, P1, P4 and P5 from the review of the plan beyond the specification (P2 and P3 concern the I/O rail clamp, which is not built yet), R12 to R18 from the review of the drawn macro, and R19 from a reading of the datasheet and the README against runs of the macro. The rows D1 to R5 keep their results from the runs they name; R6 to R18 name their own. The plan was changed as stated in each. The results below are from the first whole CI run of this circuit (``bash .ci/run`` on a clean clone of commit 90ebaa0; three later runs up to commit feeae83 gave the same figures), in which the detector, driver and latch are their extracted layouts and the clamp NMOS is its schematic, unless another run is named. ``make crossings`` is recorded in the crossings notes.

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
     - The static set pulls N2 low directly (XSF) and sets the pair (XSH). Since R3, SET drives both without an inverter in between, with 96 fF from VDD so that it follows a fast re-rise. The hbm bench prints vpeak_first, vpeak_after_release and releases. The model carries the latch state, its hold voltage and release delay, and its re-trigger level, and the decoupling's jump at each release.
     - hbm at every corner; make crossings at ss, -20 C, best-case passives; the model bench at every corner (model_agreement) and make hbm-sweep.
     - Met. vpeak_after_release 2.63 V at ss_cold, 2.65 V at ss_hot, 2.94 V at the ss, -20 C, best-case crossing, with 6 or 7 releases.
   * - D2
     - release at ff_hot: the rail collapses to about 0.8 V and a force PMOS sized for 1.32 V loses to stage 1.
     - bench measures the wrong thing
     - The force PMOS gate is driven to -1.5 V and the bench prints hold_force_min.
     - release at every corner and at the crossings.
     - hold_force_min 1.002 to 1.007 at the corners and crossings.
   * - D3
     - hold at ss_cold: taken at the GATE half-point, the pin has risen by the collapsing bus drop and reads above 2.0 V.
     - blocks hold_voltage
     - vhold is the pin voltage when HOLD falls through half the pin voltage. The bench also prints vhold_rail and vpin_gate_half.
     - hold at every corner; tests/test_measure.py holds a waveform whose pin steps up 0.18 V after HOLD falls.
     - Met. vhold 1.827 V at ss_cold (vpin_gate_half 2.012 V), 1.528 V at ff_hot_wcs. The step test passes.
   * - D4
     - About 70 runs at 2 min each do not fit the CI time on 8 cores.
     - plan contradicts itself
     - Per-run budgets of 1 min for plain decks, 2 min for hbm and 3 min for the model, set as each bench's minutes.
     - Run count and run times of the first whole CI run of this circuit, recorded in the README.
     - Met. 127 runs for the rows and 10 for the circuit faults, longest 47 s; the whole .ci/run took 5 min 24 s on 8 cores. With the model (5 runs of 65 to 68 s) and its fault (5 more), the CI run on commit 74b3d0e took 9 min 32 s. After the divider fault's hold runs passed their minute on the project's CI machine, the hold deck stops at its first release and three decks take a 10 ns step; on commit f4e9546 the longest plain deck took 18 s and the whole run 9 min 15 s, and on commit 7d81d71 11 s and 5 min 12 s.
   * - D5
     - wakeup at ff_hot: 0.25 V on the clamp gate lets 50 to 250 uA through.
     - erodes the wake-up margin
     - The gate must stay at 0.1 V or less. A 20 kOhm bleed (XRG) holds it while no device has a threshold yet.
     - wakeup at every corner prints gate_max.
     - Met. gate_max 0.034 V at ff_hot, 0.040 V at ss_cold and ff_hot_wcs.
   * - D6
     - 2 kV at ss_cold: a static set that only pulls N2 low cycles the clamp around the static set, and the rail reaches 3.9 V.
     - erodes hbm_peak margin
     - The static set also pulls HB low (XSH), which sets the pair, so each re-trigger holds until the pin is under the hold voltage.
     - hbm at ss_cold with vpeak_after_release and vpin_min_retrigger.
     - Met. vpin_min_retrigger 1.00 V at ss_cold, below the hold voltage, so each re-trigger ran to a release.
   * - D7
     - A three-threshold static set near 2.5 V spreads from 2.14 to 2.86 V with mismatch.
     - erodes the after-release budget
     - Static set 1.9 V or more at ff_hot, 2.7 V or less at ss_cold, 0.3 V or more above the hold voltage. Two PMOS diodes into an rhigh load, whose negative temperature coefficient counters the thresholds, armed by the latch (R2).
     - The blocks bench (``signoff sim signoff/cenzap.toml blocks --corner C``, outside CI) on the final layout; hbm at ss_cold; step at every corner with vdd 1.32 V; make crossings.
     - Met at the corners and crossings. Static set 2.03 V at ff_hot, 2.54 V at ss_cold, 1.89 V at ff_hot_wcs (0.36 V over its hold voltage), 2.69 V at the ss, -20 C, best-case crossing. Its mismatch was not run.
   * - D8
     - A 5 ns set budget at 2.0 V sits at the ss_cold release point, where the pair barely regenerates.
     - plan contradicts itself
     - The set time is budgeted at each corner at the pin voltage of a 2 kV zap, against a third of that corner's detector pulse.
     - hbm at every corner prints t_hold_ns, t_hold90_ns and t_gate90_ns; hold at ff_hot.
     - Met. t_hold90_ns 3.20 to 3.54 ns against 11 ns or more; t_gate90_ns 3.88 ns at ss_cold.
   * - D9
     - A release run whose force collapsed would still report a passing iafter_na.
     - bench measures the wrong thing
     - The release deck prints iafter_na only when hold_force_min is 0.5 or more.
     - The planted fault tests/faults/weak_release_force.patch (a weak force device in a copy) must fail spec:release.
     - Caught in ``signoff run``: the row gives no value at any corner.
   * - R1
     - hold at ff, 85 C, worst-case passives: 1.440 V (1.419 to 1.462 V over mismatch); at ss, -20 C, best-case passives 1.976 V. The spread fills the 1.45 to 2.0 V window.
     - fails hold_voltage
     - A ratio rail sense: matched rppd stripes divide HOLD by 0.63 onto XNA, a 1/2 um NMOS near its zero-temperature current density, so the hold point is one threshold scaled by a ratio. ff_hot_wcs is a locked corner and hold_voltage_mc_extremes a locked row.
     - hold at every corner and hold_voltage_mc_extremes in CI; make crossings with 20 samples at ss, -20 C, best-case passives.
     - Met. 1.528 V (ff_hot_wcs) to 1.827 V (ss_cold) at the corners, 1.916 V at the crossing; over mismatch 1.519 to 1.552 V at ff_hot_wcs, 1.817 to 1.850 V at ss_cold, 1.907 to 1.939 V at the crossing. The nearest end keeps 78 mV to its limit nominally (ff_hot_wcs) and 61 mV over mismatch (the crossing). XRH still sets XNA's current from an absolute resistance, worth about 0.09 V between the passive corners.
   * - R2
     - The static set's diodes feed an rhigh load at all times: 8.97 nA at tt and 93.1 nA at ff_hot.
     - departs from the specification's Blocks section
     - The stack is fed through a PMOS header (XSE) that conducts only while ARMB is low. ARMB is pulled low while HOLD is high and climbs back through XAU (0.5/100 um) against 150 fF, about 2 us after the last set. The divider and XRH draw current only while HOLD is high.
     - latch_static_current in signoff/cenzap_latch.toml on the extracted latch; standby rows; hbm at every corner for the re-trigger.
     - Met. 0.162 nA at ff_hot_wcs, 0.0001 to 0.019 nA at the other corners. Standby 0.16 nA at tt and 39 nA at ff_hot. The re-trigger acts in every hbm run.
   * - R3
     - 2 kV at ss, -20 C, best-case passives: 3.41 V after the second release, five stages from the set's sense node to GATE.
     - erodes hbm_peak_stretch
     - SET drives XSF and XSH directly (SET, N2, GATE), XP2 down to 2 um so that XSF wins, 96 fF from VDD to SET.
     - hbm at every corner; make crossings.
     - Met. Worst rail after a release 2.65 V at the corners and 2.94 V at the crossing, under 3.5 V.
   * - R4
     - With the 10 ns edge on the rail node the IP draws 58 uA, against 22 uA on the bench.
     - margin the bench does not show
     - The step deck keeps the row's stimulus and prints iclamp_stiff_ua, the same step on the rail node itself.
     - step at every corner.
     - 22.0 to 22.5 uA on the bench, 59.3 to 61.1 uA with the stiff edge, both under 100 uA.
   * - R5
     - Driver and latch devices sit at L 0.45 um, under the rated 0.6 um (NMOS) and 0.5 um (PMOS), with no written reason.
     - rating
     - The driver's and the latch's cells each state the reason once: these devices see more than 1.32 V only in a zap, where the clamp holds the pin under 3 V, and longer gates would slow the set and the re-trigger.
     - The cells' comments; the highest rail of hbm at every corner.
     - Written. The rail stays under 2.65 V at the corners and 2.94 V at the crossings.
   * - R6
     - A negative 2 kV zap (VSS above VDD) drives the rail to -5.26 V at tt and -5.85 V at ss_hot, since nothing in the IP carries the reverse current in the kit's models.
     - breaks the binding HBM row in its other polarity
     - A reverse path of its own, cenzap_reverse: the kit's diodevss_4kv with PAD tied to VDD, drawn by the kit's esd PCell and signed off with the project's own extracted netlist (layout/extract_own.py). A GATE that follows VSS was tried first and failed (design notes, Negative zap with no reverse path).
     - hbm_peak_negative at every corner (vpeak_abs); reverse_forward_voltage in signoff/cenzap_reverse.toml; make hbm-sweep at -2 and -4 kV.
     - Met. vpeak_abs 1.15 V at tt and 1.20 V at ss_cold (hbm bench, kv = -2), 1.09 to 1.20 V at the crossings; forward voltage 0.84 to 0.95 V at 1.33 A.
   * - R7
     - The latch's pull-up beats stage 1 by 1.63 times at ss_cold, so XPB and XN1 of two cells set the hold point together.
     - erodes the hold window's margin
     - XN1 0.3/2.4 um and XPB 16/0.45 um, divider re-centred. The blocks bench prints pullup_ratio at every corner.
     - blocks bench at every corner (outside CI); hold_voltage and its mismatch rows.
     - Met. pullup_ratio 3.91 to 4.62 over the corners, 4.06 at ss_cold, 3.72 to 3.84 over 20 samples at the ss, -20 C, best-case crossing. Hold 1.730 V at tt (aim 1.72 V, not kept: design notes, Hold voltage aim under the low end).
   * - R8
     - The static set's three sigmas reach 2.71 V at the ss, -20 C, best-case crossing, and it is 1.888 V at ff_hot_wcs.
     - a budget shown without its spread
     - 20 mismatch samples at ss_cold, ff_hot_wcs and the crossing (make crossings), with the budget's own reasons where the window is missed.
     - make crossings, recorded in the crossings notes.
     - ss_cold 2.508 to 2.545 V (sigma 9.3 mV), crossing 2.640 to 2.680 V (mean plus three sigmas 2.692 V), both inside 1.9 to 2.7 V. ff_hot_wcs 1.848 to 1.891 V (sigma 10.7 mV), under 1.9 V, where the reasons hold: 0.318 V over the hold voltage for the worst pair of samples, and the rail after a release 2.16 V.
   * - R9
     - After a release the clamp never regains 1 A, so the re-trigger budget could not be measured.
     - plan contradicts itself
     - The hbm deck prints retrigger_ns, from the pin crossing the static set (taken in the same run from the leaves on their own ramped supply) to the clamp current back at half its value at the release, worst over the run.
     - hbm at every corner; tests/test_measure.py for the measurement.
     - Met at ss_cold: 0.74 ns against 1.5 ns. 1.48 ns at tt, 0.58 to 1.74 ns at the crossings (1.74 ns at ss, 85 C, best-case passives, where the budget is not set).
   * - R10
     - XRB, XRA and XRH side by side with 1 um between members: a systematic ratio term and a gradient the netlist does not show.
     - layout
     - XRA and XRB interleaved stripe by stripe on one 0.68 um pitch as a common centroid (BABABBABABBABABABBABABBABAB), a shorted dummy at each end; the script refuses a pattern off its centroid.
     - latch LVS in signoff/cenzap_latch.toml; the README's layout section.
     - Drawn, DRC clean, LVS match (41 devices).
   * - R11
     - No clamp layout, no wiring between the blocks, no buses, pins or LEF.
     - no macro an integrator can place
     - The clamp, the reverse path and the top cell cenzap drawn by the layout script, with Kelvin sense lines, pins on the pad edge and a LEF from Magic; cenzap_clamp and cenzap_macro configurations; a planted macro slip.
     - signoff/cenzap_clamp.toml, signoff/cenzap_macro.toml (DRC, LVS, pex, LEF, rows); tests/faults/macro_gate_via_missing.patch.
     - Met. Macro 80 x 179.6 um. clamp_on_voltage 2.146 to 2.458 V, ip_hbm_peak 2.304 to 2.592 V (CI run on 23d031a). The fault is caught by LVS.
   * - P1
     - The clamp simulated finger by finger makes an hbm run about 4.5 times slower.
     - plan contradicts itself
     - signoff/cenzap.toml keeps the clamp as its schematic, one 20 um finger with m = 250 and the drawn clamp's junctions; the drawn clamp is judged in cenzap_clamp and cenzap_macro, whose hbm bench has 5 minutes.
     - A timed hbm run at tt with the clamp drawn; the CI run's times in the README.
     - 112 s with 250 extracted fingers against 22.5 s with the schematic; the macro's hbm runs took 142 to 161 s two side by side, inside their 5 minutes; the whole CI run on 23d031a 16 min 30 s. With the final macro the macro's hbm runs took 195 to 210 s and the whole CI run on ccf053f 19 min 54 s (README, CPU time).
   * - P4
     - A via stack left off a bus would pass unseen, and a trigger core tapped along the clamp's current path lifts the hold voltage.
     - a row could pass wrongly
     - make layout prints the zap path's metal resistance from the drawn geometry; the core's VDD and VSS are sense lines in the side channels.
     - make layout's printout; the layout script's floor plan.
     - With the maximum sheet and cut resistances of the process specification (since R12), the clamp path is 0.071 Ohm, under 0.1 Ohm, and the reverse path 0.189 Ohm, over it, which stands in signoff/pending (0.279, 0.200 and 0.118 Ohm in the earlier drawings with typical figures); its worst cut array is at 91 % of the script's pulse rating. Both sense lines tap at the pins, and a traced check in make layout holds that they meet the planes only there.
   * - P5
     - The macro could not sit in the pad ring in place of the kit's supply pad.
     - integration claim false
     - The macro is 80 um wide and sits on the core side of the supply pad, with its VDD and VSS pins on the edge that faces it.
     - The datasheet's integration section.
     - Written.
   * - R12
     - 2 kV at ss_cold on the drawn macro: stage 3 draws the clamp's gate charge (peaks near 52 mA at 2 kV, 59.7 mA at 4 kV in a scratch run at ss_cold) through the core's Kelvin sense lines, about 41 Ohm a side with the kit's maximum cut resistances. With those resistances put into a scratch top cell the driver's supply sagged 0.64 V and the gate rise reached 5.2 ns.
     - erodes the gate-rise and re-trigger budgets; no row can see it
     - Stage 3 has its own supply, VDD3 and VSS3, with XP3 in an n-well of its own. In the macro VDD3 takes the TopMetal2 plane and VSS3 the TopMetal1 plane through via stacks, while the latch and stages 1 and 2 stay on the sense lines. make layout computes every feed from the drawn geometry with the maximum sheet and cut resistances, holds every cut array to the pulse rating at the feed's current, and fails on a stage 3 feed over 1 Ohm.
     - make layout's printout; tests/test_layout_feeds.py with tests/faults/stage3_on_sense_lines.patch; the macro's hbm runs at every corner (t_gate90_ns, retrigger_ns).
     - Met. VDD3 0.278 Ohm and VSS3 0.540 Ohm, the most loaded feed array at 10 % of its rating at 60 mA. Sense lines 26.6 and 31.4 Ohm (VDD to the latch and to stages 1 and 2), 23.7 and 22.8 Ohm (VSS). make layout refuses the planted patch. On the drawn macro (``signoff sim signoff/cenzap_macro.toml hbm`` at the five corners, extracted with capacitance only, so without the feeds' resistance) t_gate90_ns is 3.74 to 4.10 ns, 4.01 ns at ss_cold against 5 ns, and retrigger_ns 0.59 ns at ss_cold against 1.5 ns (1.42 to 2.22 ns at the other corners, where no budget is set).
   * - R13
     - The datasheet gave the macro as 80.0 x 179.4 um against the LEF's 179.61 um, and other sizes and resistances disagreed with the LEF and the README.
     - documents
     - Every figure of the datasheet's macro section and of the README taken from the final layout's printout, its LEF and the last runs.
     - Reading the datasheet and the README against build/lef/cenzap.lef and make layout's printout.
     - Written. Macro 80 x 188.51 um, pins and cells as in the LEF.
   * - R14
     - The LEF declared HOLD with no DIRECTION or USE, so a flow could tie it off.
     - integration
     - The LEF writer gives HOLD DIRECTION INOUT and USE SIGNAL, VDD and VSS DIRECTION INOUT with USE POWER and GROUND, and reads the written LEF back.
     - tests/test_lef.py on the LEF that make layout writes, with a missing, a truncated and a garbled LEF that must fail; signoff's lef check of cenzap_macro.
     - Met.
   * - R15
     - Only the clamp's p+ ring lay between the clamp's sources and the latch's and driver's n-wells.
     - latch-up, not shown to fail
     - An n-well ring with its ntap on VDD, 79.4 x 1.5 um across the whole width just above the clamp's top guard ring, tied through the clamp's VDD TopMetal1 stripes to the TopMetal2 plane and never to a sense line. Its cuts are held to the pulse rating at 0.73 A, its share of a -4 kV zap in a scratch run that carried it as the kit's substrate diode.
     - DRC and LVS of cenzap_macro; make layout's printout.
     - Drawn, DRC clean, LVS match. 0.197 Ohm of cuts, the most loaded (880 contacts) at 77 % of the rating. The kit's LVS deck sees the ring as an ntap only, so its diode is in no simulated netlist, and the negative zap figures leave out the current it would carry beside the reverse path.
   * - R16
     - The 2 kV response is a relaxation oscillation between the hold voltage and the static set, and its spikes set the peak at most corners.
     - margin, noted
     - No repair. The regulated hold of the I/O rail clamp is to be weighed as a mode of the core once it is proven there.
     - The macro's hbm runs at every corner.
     - 5 or 6 releases in each zap. The highest peak is a re-trigger spike at tt (2.585 V against a first peak of 2.336 V), ss_cold (2.628 against 2.415 V), ss_hot (2.618 against 2.591 V) and ff_hot (2.338 against 2.305 V); at ff_hot_wcs the first peak is the highest (2.304 V).
   * - R17
     - The macro's own netlist held 34 nodes that only capacitors touch, the bodies of the poly resistors, so every macro run started from a failed operating point.
     - the macro's runs start from a failed operating point
     - The own-netlist writer gives each body's capacitance to its resistor's two terminals, half to each, following Magic's extraction hierarchy (design notes, Floating resistor bodies in the macro's own netlist).
     - tests/test_extract_own.py; the logs of the macro's hbm runs.
     - Met. No body node is left, and no macro hbm log at the five corners shows a gmin, source-stepping or transient fallback.
   * - R18
     - Above the hold voltage a triggered IP never lets go from a stiff supply (0.87 A at 1.98 V at tt in the review's runs), and no absolute maximum supply was rated.
     - rating; qualification
     - The datasheet rates VDD at 1.45 V at most, the lowest hold voltage, and says that a latch-up supply overvoltage test must use it. The release bench takes its source resistance as a parameter.
     - release_at_rating at every corner, with the bus alone and through 10 Ohm; ``make overvoltage``, recorded in the overvoltage notes and the datasheet.
     - Met. 42 to 549 nA from 2 us after the force at 1.45 V (``signoff sim signoff/cenzap.toml release`` at the five corners). From the bus alone the clamp held from 1.65 V at ff_hot_wcs, 1.76 V at ff_hot, 1.90 V at tt and 1.93 V at ss_hot, and ss_cold let go up to 2.0 V.
   * - R19
     - The documents gave the leaves' wake-up and rail-step currents as the IP's, and HBM figures without the discharged rail they need.
     - documents
     - The datasheet and the README say both.
     - Reading both documents.
     - Written.

The review also raised reading the hold row at the rail node, and that reading was not taken. The hold voltage stays at the IP's pin, because the latch senses the pin and a false trigger dies only if the pin threshold lies above 1.32 V. The hold bench prints vhold_rail beside vhold.
