Design notes
============

Failures met while the circuit was brought up and drawn, with their cause and fix. Circuit failures were seen in ngspice at the corners named, on the schematic unless a note says otherwise.

Latch that slid instead of flipping
-----------------------------------

The first latch ran its cross-coupled pair from a PMOS diode under VDD. HOLD then sat a threshold under the pin and followed it down as the hold bench ramped the rail, with no sharp flip. Near the end the clamp current fell, the pin rose through the source resistance and the pair caught again, so the hold bench oscillated for 1 us. The hold figures spread from 1.25 V (ff_hot) to 2.12 V (ss_cold).

- Cause: a pull-up that only reaches VDD less a threshold gives a soft high level, and nothing in the loop has hysteresis.
- Fix: the pair now runs from VDD (XPB pulls HOLD to the rail) and a separate sense decides when it may hold. HOLD less one PMOS threshold (XPD) drives XNA against a resistor load (XRH). When the pin falls, HB rises, XPB weakens and stage 1 pulls HOLD down, which turns XNA off further, so the flip regenerates. The resistors' fixed overdrive also narrows the spread, to 1.51 to 1.92 V.

Hold voltage set partly by stage 1
----------------------------------

The sense was first tuned with stage 1's NMOS at 1/0.45 um. With the 0.5/1 um device of the cell, which the latch beats by a wider margin, the hold voltage at tt fell from 1.76 V to 1.53 V.

- Cause: XPB and stage 1's NMOS form a divider on HOLD, and the sense reads HOLD, not the pin. A weaker stage 1 leaves HOLD closer to the pin, so the sense holds lower.
- Fix: the sense was re-centred (XNA 1 um, XRH 156 kOhm, XR2 130 kOhm) with stage 1 at its final size. Note that the hold voltage still moves with stage 1's strength, so stage 1 and the latch must be resized together.

Static set too slow after a release
-----------------------------------

With the first static set (two 0.5/2 um PMOS diodes loaded by 260 kOhm of rppd), the hbm run at tt climbed to 5.2 V after a release before the set fired. A 24 fF capacitor from VDD to the sense node alone brought that to 4.4 V.

- Cause: the stack was weak against its load, so the DC set lay above 3 V, and near its threshold the stack carries only microamps while the rail climbs 0.4 V/ns.
- Fix: the stack was made stronger against a larger load (2/3 um diodes, 1.9 MOhm of rhigh), which puts the set at 2.35 V at tt, and XC3 (24 fF) was kept so that the sense node follows a fast re-rise. vpeak is now 3.07 V at worst.

Standby current of the static set
---------------------------------

With short diodes (2/0.45 um) the static set drew 164 nA at tt and 1.2 V, over the 50 nA limit, and 0.97 uA at ff_hot.

- Cause: two PMOS diodes share 1.2 V, 0.6 V each, which is right at threshold at tt.
- Fix: 3 um diodes with a 1.9 MOhm rhigh load. Standby is now 9.1 nA at tt and 132 nA at ff_hot. rhigh's temperature coefficient also moves the set up when hot, against the falling thresholds.

Clamp gate lifted during wake-up
--------------------------------

The wake-up bench showed 0.13 V on the clamp gate at ff_hot and 0.23 V at ss_cold, over the 0.1 V budget, at a pin voltage of 0.6 to 0.8 V.

- Cause: below a threshold no driver device conducts, so the clamp's own gate-drain overlap (about 1.75 pF) divides the rising rail onto the gate.
- Fix: a 20 kOhm rppd bleed from GATE to VSS in the driver. It draws no current on a powered rail, where GATE is low, and about 150 uA during a zap. gate_max is now 0.033 V at ff_hot.

Ringing release current
-----------------------

A scratch release run printed 9.5 uA at ff_hot, close to the 10 uA limit. The current alternated in sign from one time step to the next.

- Cause: trapezoidal integration rings on the stiff rail network after the force ends.
- Fix: method=gear with reltol=1e-4 in the sign-off configuration. The same run then gives 132 nA, which is the standby current.

Hold voltage spread over the crossings
--------------------------------------

The first rail sense (HOLD less one PMOS threshold into XNA, against a resistor load) held at 1.440 V at ff_hot_wcs and at 1.976 V at the slow, cold, best-case-passive crossing, which leaves no room for mismatch in the 1.45 to 2.0 V window.

- Cause: two thresholds in series moved the hold point about 0.37 V between ss and ff, and the absolute values of XRH and XR2 added about 0.13 V between the passive corners.
- Fix: a divider of matched rppd (XRA over XRB) feeds XNA, a 1/2 um NMOS run near its zero-temperature current density. The hold point is then one threshold scaled by a ratio. It now spans 1.53 V (ff_hot_wcs) to 1.92 V (ss, -20 C, best-case passives). XRH still sets XNA's current from an absolute resistance, which accounts for about 0.09 V between the passive corners.

Ratio sense that held too high
------------------------------

With the divider at 0.57 the hold voltage was 1.95 V at tt and spread from 1.72 to 2.15 V over the crossings.

- Cause: the spread of a scaled threshold grows with the level it is scaled to.
- Fix: the divider moved to 0.63, which brings tt to 1.74 V and narrows the spread to 1.53 to 1.92 V.

Sense that never released
-------------------------

A divider-fed XNA loaded by a PMOS whose gate sat on the divider held HOLD down to a 0.8 V pin.

- Cause: both gate drives scale with the pin, and the NMOS always had the larger share, so the comparison had no trip point.
- Fix: a resistor load (XRH) for XNA.

Arm that lapsed inside the zap
------------------------------

With the arm's pull-up XAU at 0.5/20 um, ARMB recovered within about 200 ns at a 2.5 V rail. The 2 kV run at ss, -20 C, best-case passives then ended with the rail stuck at 3.42 V, because the static set was no longer armed for the tail of the pulse.

- Cause: the arm's recovery current grows with the rail, and the zap holds the rail near 2.5 V.
- Fix: XAU at 0.5/100 um and a 150 fF arm capacitor (XCA). The arm now lasts about 2 us after the last set on a 1.32 V rail.

Direct re-trigger too weak
--------------------------

Driving XSF straight from the static set's sense node, SET reached only 0.7 to 1.0 V against stage 2's 5 um PMOS, so the re-trigger took about 4 ns and the rail reached 3.2 V after a release.

- Cause: SET is an analog node loaded by 540 kOhm, and XSF must overcome XP2 with little overdrive.
- Fix: XP2 at 2 um, XSF at 10 um (less gate load on SET), XSH at 4 um, and 96 fF from VDD to SET. The worst rail after a release is now 2.94 V (ss, -20 C, best-case passives, extracted core).

Set missed by the hbm measurement
---------------------------------

With the new latch the hbm run reported t_hold_ns near 140 ns and split vpeak_first at the wrong release. With the latch drawn, the hold run at tt and ss_cold gave no vhold at all.

- Cause: HOLD follows the pin from the first instant of a zap through the drain and n-well capacitance of its pull-ups (about 18 fF from HOLD to the n-well under XAU's gate ends), so it is already above half the pin when the pin reaches 0.2 V and never crosses it on the way up. The measurement counted only crossings.
- Fix: benches/measure.py counts the latch as set at the first valid sample when HOLD is already above half the pin there. The hbm run also prints t_hold90_ns, the rail start to HOLD at 90 % of the pin, which is the figure to hold against the set-time budget.

Static set not measured
-----------------------

The blocks bench's DC sweep of the static set found no set once the static set was armed by the latch, and the failed measure voided the whole run, firing_lag_v included.

- Cause: a DC sweep never sets the latch, so it never arms the static set.
- Fix: the bench forces HOLD high for 50 ns on a 1.0 V supply, lets the latch drop back armed, and ramps the supply at 2.2 V/us. The static set is the supply at which HOLD passes half of it.

Layout of the trigger core
--------------------------

The failures below were met while drawing the detector, driver and latch with the kit's PCells (layout/cenzap_core.py), each found by the kit's DRC deck or by LVS in ``signoff run signoff/CELL.toml --only drawn``.

- Small via stacks failed the minimum area of Metal2 to Metal4 (M2.d to M4.d). A single-cut via_stack leaves its inner metals under 0.144 um2. The via helper now pads each inner metal to 0.4 x 0.4 um.
- A 2 x 2 TopVia1 in the RC stack grew its Metal5 pad to 1.46 um, which shorted RC to the MIM's bottom plate in LVS. TopVia1 now stays a single cut, and the cut counts apply to Via1 to Via4 only.
- The TopMetal1 join to the MIM's top plate failed TM1.a at its inside corner. The PCell insets the plate by 0.52 um in x on a non-square MIM, so the join now overlaps the plate by 2 um each way.
- With the n-well tie along the top only, the bottom of the 20 um stage 3 PMOS fingers lay 21 um from it, over the deck's 20 um (LU.a). Tie columns now run down both sides of the PMOS row.
- The kit's ntap1 draws nBuLay, so separate tap pieces must be 1.5 um apart (NBL.b). The side columns stop short of the top tap.
- In a test cell of two nmosHV with a 0.4 um gap, the gap in ThickGateOx failed TGO.e (0.86 um). merge_thick_oxide closes such gaps and covers the drawn gate straps.
- The kit's bent rppd gives different body heights for the same l at different b (11.20, 11.25 and 11.28 um for b = 10, 18 and 46), and its top head clashes with a neighbour at 0.18 um (Sal.e, Rppd.c). The latch's resistor array keeps 1 um between members.
- In the latch the deck also flagged pSD.b between the resistors' top heads and XAU's pSD, TGO.b between a well tie and the PMOS oxide, NBL.c, NBL.d and NBL.f between the separately tied wells of XS1 and XS2, and M1.d on gate pads that carry a via. Each was cleared in the drawing before the latch passed DRC.
- The full-length gate strap on XAU (0.5/100 um) added about 2 fF on HOLD, so XAU has a short strap at one end.

Model of the peak rail voltage
------------------------------

The model (model/cenzap_model.py, fed by the block runs of model/bench.py) went through these failures before it met the model_agreement row at every corner. Each figure below is from ``signoff sim signoff/cenzap.toml model`` on the extracted core with the clamp NMOS as schematic.

- The first cut released the latch about 20 ns early and fired the re-trigger at the static set of a slow ramp (2.29 V at tt), so its 2 kV peak read 2.34 V against 2.60 V on transistors. The hold voltage of a stiff falling ramp depends on the ramp rate, and the transistors re-trigger later after a release than after a rest. The latch block now takes two falling ramps (6 and 2.5 V/us) and solves for a fixed hold voltage and release delay, and a re-trigger block drives the whole IP through 50 Ohm and the bench rail, so that the pin climbs after the release as it does in a zap. The static set of the model is a line in the pin's slope between the slow ramp and that re-trigger.
- A re-trigger block behind 4 and then 10 Ohm lost current as the pin climbed, and gave a re-trigger level 0.1 V under the zap's. Behind 50 Ohm the source current hardly changes with the pin, as in an HBM source, and the level came within 0.05 V of the zap's at tt.
- At ff_hot and ff_hot_wcs the driver block found its gate already high before RC was pulled down. A rail climbing past about 2.1 V at 2.5 V/us fires the static set there, and a climb at 12.5 V/us fires it at 1.8 V at tt, through XC3. The driver block now climbs in 1 us and stays at 1.4 and 1.9 V. No supply of the IP climbs that far, so the circuit is unchanged.
- Extrapolated flat beyond 1.9 V, the firing level let the model's detector fire far too late above it, and a fixed firing delay taken from an RC step on a fixed rail (3.4 ns) put the model's first peak at ff_hot_wcs 0.36 V above the transistors'. The firing level is now a line in the pin, and the firing delay is fitted so that the model's gate reaches 90 % of a rail climbing at 0.4 V/ns, with RC held at ground, as late as the driver block's does.
- With all five corners side by side and two more workers on the machine, every model run passed its 3 minute budget (driver block 60 s, latch block 48 s, hbm 54 s). A maximum step of 1 ns in the two block decks cut them to 20 s and 11 s with the same figures to four digits, and the model's curve against HBM level is simulated only when ``make model`` or ``make hbm-sweep`` asks for it.

Fault run past its time-out
---------------------------

The project's CI failed on the commit that closed the model work. Under the divider fault, the hold runs at tt and one other corner had not finished within the deck's 1 minute, so signoff could not count the fault as caught. With the lower leg cut short the latch lets go while the plateau still holds the rail near 2.6 V, the static set fires again at once, and the clamp cycles about every 37 ns until the ramp has brought the rail down to 2.25 V. That run took 47 s at tt on this machine, against 15 s for the sound circuit, and longer on the CI machine.

The hold deck now stops once the gate has fallen after the first release, which is the only one it measures, and the hold, step and release decks take a maximum step of 10 ns in place of 2 ns. Every edge they apply is a breakpoint of its source, so the integrator still resolves it. In ``signoff sim`` at tt the figures moved by 0.15 mV (hold voltage, 1.73479 to 1.73494 V), 0.01 % (step current of the stiff copy) and under 0.01 % (release current), and the runs took 4.7 s (hold), 11.6 s (step, both supplies side by side) and 8.6 s (release). Under the divider fault the hold runs at tt and ss_cold took 17 s side by side and read 2.195 and 2.218 V. The time-outs are unchanged. The first cut called ``resume`` after every run, and after a run that ran to its end because the latch never set, ngspice started a new run that stopped at once, so the measurement read one sample. ``resume`` now follows only a run cut short by the first stop; a latch that never sets now reads "HOLD set never happens" over the whole 20 us.

Negative zap with no reverse path
---------------------------------

A 2 kV zap of negative polarity (kv = -2, VSS driven above VDD) drove the rail to -5.26 V at tt and -5.85 V at ss_hot. A first repair gave the clamp gate a PMOS from VSS to GATE, its gate on VDD and its n-well on GATE, so that GATE would follow VSS and the clamp would conduct backwards. At 100 um it still left the rail at -4.54 V at tt, -4.64 V at ss_cold and -5.17 V at ss_hot (hbm bench with a scratch copy of the cell), and GATE sat near -2.7 V, well under VSS.

- Cause: in the kit's models the clamp's drain junction turns linear above 2 mA, so the NMOS carries almost nothing as a diode. Stage 3's 600 um PMOS sees N2 below GATE during the negative zap, conducts from GATE to the pin and wins against any small device that pulls GATE up.
- Fix: the kit's diodevss_4kv (cenzap_reverse), with its PAD tied to VDD, beside the clamp. Its substrate diode carries 1.33 A at 0.84 to 0.95 V (reverse bench, extracted), and the rail reaches -1.15 V at tt and -1.20 V at ss_cold (hbm at kv = -2). The diode's junction and its straps add about 0.9 uA to the rail step at tt (23.3 against 22.4 uA, 62.8 against 59.3 uA with the stiff edge); standby is unchanged at 0.16 nA (tt) and 39.4 nA (ff_hot).

Latch pull-up only 1.7 times stage 1
------------------------------------

The blocks bench's new pullup_ratio read 1.70 at ss_cold on the circuit of the drawn trigger core (1.69 to 1.88 over the corners), against the 3 times that the hold point needs to be set by the sense alone. Widening XPB alone to 24 um gave 2.5. XN1 at 0.5/5 um gave 4.0 but made the driver 3 um wider than the macro allows.

- Cause: the hold point is where the latch's net pull-up falls to stage 1's current, and 0.1 V above it the pull-up had grown by only 1.7 times, so XPB and XN1 of two cells set the flip together.
- Fix: XN1 is 0.3/2.4 um, drawn from 0.6 um off the driver's edge to under XP1's drain so that the driver keeps its width, and XPB is 16/0.45 um in two 8 um fingers. The ratio is 3.91 to 4.62 over the corners, 4.06 at ss_cold, and 4.02 to 4.16 over 20 samples there.

Pull-up ratio spread by a second pair
-------------------------------------

The first ratio deck found the hold point on one driver and latch pair and measured the ratio on a second pair. At the ss, -20 C, best-case crossing 20 samples gave 2.81 to 4.42.

- Cause: each pair draws its own mismatch, so the second pair's own hold point lay up to about 15 mV from the point it was measured at.
- Fix: the firing-threshold pair measures both, with RC set by VLAG under the rail and HOLD reached by VFORCE through RFORCE, which is 1e15 Ohm until the ratio sweep. The spread is now 3.72 to 3.84, and a run takes 18 to 22 s instead of 59 s.

Divider with no common centroid
-------------------------------

11 XRA and 19 XRB stripes (30 in all) cannot be interleaved about one centroid, because 11 times the centroid 14.5 is no whole number.

- Fix: an odd total, mirrored about its middle stripe. XRA is 11 stripes and XRB 16 (GS at 16/27 of HOLD), every stripe its own 9.9 um rppd piece in series, drawn BABABBABABBABABABBABABBABAB on one 0.68 um pitch with a shorted dummy at each end. The layout script refuses a pattern off the common centroid. XRH went from 47 to 41 stripes (221 kOhm) to re-centre the hold voltage.

Hold voltage aim under the low end
----------------------------------

With the new divider the hold voltage could not be put at 1.72 V at tt. ff_hot_wcs sits 0.212 V under tt, and its lowest of 20 samples 21 mV under that corner's nominal, so at 1.72 V that sample falls under 1.49 V (the 1.45 V limit less 40 mV of margin). We kept 1.730 V at tt, which leaves the ff_hot_wcs samples at 1.497 V and the ss, -20 C, best-case crossing at 1.923 V at most. A tt near 1.745 V would balance both ends. Mismatch sigma is now about 10 mV, most of it XNA's threshold divided by the divider's 0.593. Other XNA sizes (0.5 to 0.7 um wide, or larger at the same W/L) spread the corners wider than the 1/2 um device.

Hold run that stops at the flip
-------------------------------

One hold run, ff_hot mismatch sample 4, stops with "Timestep too small" at the instant HOLD starts to fall, on every rerun. The same deck passes on the schematic and passes with the extracted resistor pieces' floating body nets (34 now, against 5 before) tied to VSS. 130 more seeds at ff_hot and ss_hot passed, as does every mismatch sample that CI runs (tt, ss_cold and ff_hot_wcs). The cause is left as found: the floating body nets of the extraction. No row runs mismatch at ff_hot.

Latch layout of the interleaved divider
---------------------------------------

- LVS reported four rppd against three and HOLD on two resistor ends, because XAU's HOLD drop crossed the divider's new link tracks. XAU's gate tap now sits over the 1 um gap between the divider and XRH.
- pSD.b between XRH's top head and XAU's pSD (0.29 against 0.31 um): the PCell pushes the head higher at b = 40 than at b = 46. The latch grew 0.02 um to 17.82 um.
- M1.b at XPB's two-finger gate pad, whose growth for M1.d reached the drain column, and M1.d at XN1's short drain column. The first pad takes a plain via, the second grows downwards.

Clamp NMOS layout
-----------------

- Via1 on the source and drain columns drew nothing, because the cut area was shrunk by the 0.05 um endcap on every side, leaving 0.18 um of a 0.28 um column. The sides take V1.c's 0.01 um, and the script stops on an empty cut array.
- The cell came out 79.46 um wide, following its guard ring. A prBoundary box sets the 80 um width, and the macro's top cell carries its own.
- Slt.c.TM2: the 74 x 71.8 um TopMetal2 plane needs slits. Two columns of 2.8 x 20 um slits run along the current over two VSS stripes, at least 2.9 um from the nearest TopVia2, and the resistance figure takes them into account.
- Cnt.b and M1.b at the guard ring's corners, where abutted ptap1 ends put contacts too close. The side pieces now run the whole height, with Metal1 over each piece.

Macro wiring
------------

- The first VSS stubs shorted VDD to VSS, because the clamp's VSS stripes and pin strip are one merged TopMetal1 piece whose bounding box covers the VDD stripes too. Each stripe's end is now taken on its own and kept only where it touches the strip.
- TM1.b and TM2.b at the bridges to the reverse path, where overlaps 0.1 um inside its planes left notches. The bridges take the planes' edges exactly.
- The reverse path's resistance first split the cuts by the side of the cell they lie on and counted 96 VDD cuts as VSS after the ring's Via1 went round the whole ring. Each cut now takes the net its metals join, traced with KLayout's LayoutToNetlist.
- Magic's LEF gave the macro 79.9 um and a narrow VDD pin taken from the tile under its label. A prBoundary in the top cell and pin shapes for each pin set both.

Wake-up and step currents of the drawn clamp's form
---------------------------------------------------

The clamp's schematic went from one device with ng = 250 to one 20 um finger with m = 250, the form of the drawn and extracted clamp. At tt the wake-up current rose from 8.0 to 11.1 uA, the clamp gate during the wake-up from 37 to 51 mV, and the rail step from 23.2 to 28.1 uA (wakeup and step benches, extracted core, 2 kV figures unchanged within 6 mV).

- Cause: part of it was the lone finger's junctions. Left at zero, a finger with ng = 1 gets an unshared source and drain (6.8 um2 and 40.68 um each), nearly twice the drawn clamp's shared ones. The rest is the gate's coupling, which the single-finger device carries per finger, and which the extracted 250 fingers of the macro carry too.
- Fix: the schematic takes the drawn clamp's mean junction per finger (3.84 um2, 20.62 um), which brought the wake-up back to 10.3 uA. The remainder belongs to the drawn device and stays; the rows keep a wide margin (1,000 and 100 uA).

Reverse path straps under their pulse rating
--------------------------------------------

The first reverse path carried the diode's combs up on the PCell's own spines. By the layout script's pulse rating the VSS spine's Via2 to Via4 (576 cuts each) held 0.92 A and its TopVia1 (140 cuts) 1.26 A, short even of 2 kV, and the path's metal came to 0.200 Ohm. The core's VDD sense line also tapped the clamp's plane at its top corner, because the clamp's TopMetal1 pin strip left no room for a landing in the channel.

- Cause: the spines are 3.6 um wide, and nearly all of the substrate diode's current leaves through the n-well ring, which the PCell connects on Metal1 alone.
- Fix: a Metal1 frame on the ring, brought up through Metal2 to Metal5 over the PAD spine, in bands above and below the ring and in a strip along the edge facing the clamp; VSS fingers widened, under Metal3 to Metal5 plates, every cut on one grid. The cell grew to 22.3 x 46.1 um. The worst cut array is now VSS Via2 (1,822 cuts) at 91 % of its rating, the path's metal 0.118 Ohm, half of it the clamp's VSS TopMetal1 stripes, which keeps it over 0.1 Ohm. The clamp's pin strip starts at x 3.7 um, and the VDD sense line taps the plane at the pin. The script now stops on any reverse-path cut array past its rating.

Floating resistor bodies in the macro's own netlist
---------------------------------------------------

Every run of the whole macro started from a failed operating point. ngspice found a singular matrix at the first of the latch's divider stripes, and dynamic gmin, true gmin and source stepping all failed, so the run went on from the transient fallback.

- Cause: Magic gives the body of each poly resistor a node of its own, with its capacitance to the resistor's heads, its neighbours and the metal above, and no device touches it. The macro's own netlist (layout/extract_own.py) kept 34 such nodes. signoff's own extraction of the leaves has none.
- A first fold that took a body's resistor from the nets its capacitors reach was ambiguous for every body, since the divider's stripes reach each other's heads and the rails.
- Fix: the writer reads Magic's extraction files, follows every merge down the hierarchy to the flat nets, and gives each body's capacitance to its resistor's two terminals, half to each. The half that would join a terminal to itself is dropped (18 fF of 2,660 fF in the macro). The macro's hbm run at tt now has no fallback in its log, and tests/test_extract_own.py checks the fold on a small Magic netlist.

LEF pins without a direction
----------------------------

Magic's lef write gave HOLD no DIRECTION or USE, so a flow that ties off unconnected inputs could have tied HOLD to VSS and kept every latch on that net from holding. The LEF writer now sets HOLD to INOUT and SIGNAL, VDD and VSS to INOUT with POWER and GROUND, reads the written LEF back and stops on any pin that differs (tests/test_lef.py).

CI past its 20 minutes
----------------------

With release_at_rating, the drawn stage 3 feeds and the fold of the resistor bodies, the serial make test (one configuration after another, each on every core) took 20 min 20 s on a clean clone of 3078760, over the 20 minutes that CI is held to.

- Cause: signoff/cenzap.toml alone took 12 min, and its model and fault runs leave most cores idle while a few long runs finish.
- Fix: make test runs signoff/cenzap.toml beside the drawn blocks' configurations. With 6 and 3 cores CI took 13 min 45 s, but the hbm runs of signoff/cenzap.toml then took 102 to 116 s against their 2 minutes. With 5 and 3 cores, no more runs than cores, it took 19 min 54 s on ccf053f with those hbm runs at 104 s at most, and that split is kept. A second run on d93707b took 20 min 31 s, with the model fault's copy last (its model runs took 133 to 287 s), so the 20 minutes are not held reliably and ci_time stands in signoff/pending. The hbm deck's run time itself (about 100 s on an idle machine, a 2 us run at a 0.05 ns step) was not changed.
