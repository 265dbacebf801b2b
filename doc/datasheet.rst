cenzap datasheet
================

cenzap is a power-rail ESD clamp for a 1.2 V core rail on IHP SG13G2. It holds the rail at 4.0 V or less through a 2 kV human-body-model (HBM) zap into a discharged rail, and it stays dark when a power-gated rail wakes up in 1 us or when logic kicks the rail by 200 mV. Every device is thick-oxide (sg13_hv), because every gate sees the clamped rail.

Operation
---------

A short RC detector (tau near 40 ns) fires a three-stage tapered driver, which turns on a 5,000 um clamp NMOS. The detector pulse is far too short to cover an HBM pulse of about 150 ns, so a CMOS latch keeps HOLD, and with it the clamp gate, high for as long as the VDD pin stays above the hold voltage (1.73 V at tt). The hold voltage lies above the highest supply (1.32 V), so a false trigger on a powered rail cannot hold and dies with the detector pulse. The detector can therefore be 25 times shorter than a 1 us wake-up ramp.

When the pin falls under the hold voltage during a zap, the latch lets go while the clamp still carries several hundred milliamps, and the rail climbs again. A second, higher threshold of the latch (the static set, about 2.3 V at tt) then turns the clamp back on directly. The rest of the pulse is a train of releases and re-triggers between the two thresholds. The static set is armed only for about 2 us after the latch was last set, so the latch draws nothing but leakage while it is reset.

::

               RC               HOLD                 N2               GATE
    detector ─────► stage 1 ─────────┬──► stage 2 ───────┬──► stage 3 ─────► clamp NMOS
    (R, C)          (driver)         │    (driver)       │    (driver)       (5,000 um)
                                     │                   │
                                ┌────┴───────────────────┴────┐
                                │ latch: hold pair, ratio rail │
                                │ sense, armed static set      │
                                └──────────────────────────────┘
    Every block sits between VDD and VSS.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Use
   * - VDD
     - supply
     - The protected 1.2 V rail.
   * - VSS
     - supply
     - Ground of the same domain.
   * - HOLD
     - inout
     - The latch node. Leave it open in single use.

Several instances that protect the same rail can share one trigger by tying their HOLD pins together. A zap seen by any detector then turns on every clamp, and every latch holds the common node. Tie HOLD only between instances on the same VDD and VSS, and keep the wire short, because HOLD has to follow the pin within a few nanoseconds of the start of a zap. HOLD must never be driven. A high HOLD turns the clamp on for as long as it is held, which the release testbench uses to force the latch.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
   * - Supply, VDD to VSS
     - 1.08 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 85 C

The testbenches place the IP behind a 0.2 Ohm bus resistor on a rail that carries 2 nF of decoupling in series with 0.5 Ohm. Powered benches feed that rail through 10 Ohm. The HBM network is 100 pF and 1.5 kOhm with a 5 ns edge, into the unpowered rail. The rail is discharged before each zap, as an HBM test leaves it between pulses. A zap leaves the rail charged between the hold voltage and the static set, and the IP's own leakage drains it only over seconds. A 2 kV zap on a rail left so charged exceeds 4.0 V at ss_cold, because its first peak starts from the rail's voltage. Clamp current is the whole IP's current at its VDD pin, displacement current included.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Max
     - Reason
   * - Supply, VDD to VSS
     - 1.45 V
     - the specification's lowest hold voltage

The latch keeps the clamp on for as long as the pin stays above the hold voltage. Above 1.45 V a clamp that has been triggered, by a zap or by any disturbance, may therefore never let go from a stiff supply, and this is how the IP is built, not a fault. A latch-up qualification's supply overvoltage test must use 1.45 V as its maximum stress voltage, not 1.5 times the highest supply (1.98 V).

At 1.45 V a forced set lets go at every corner, from the bench's bus alone and through 10 Ohm, with 42 to 549 nA flowing from 2 us after the force against the 10 uA of the release row (row release_at_rating, ``signoff sim signoff/cenzap.toml release`` at the five corners, drawn leaves with the clamp NMOS as its schematic). ``make overvoltage`` raises the supply in the same testbench until a forced set no longer lets go, and the overvoltage notes record every corner. From the bus alone the clamp held from 1.65 V at ff_hot_wcs (0.59 A), 1.76 V at ff_hot, 1.90 V at tt and 1.93 V at ss_hot, and ss_cold let go up to 2.0 V. Through 1 and 10 Ohm the fast corners re-fire on the rail's own recovery after each release, and the clamp kept carrying several hundred milliamperes from 1.82 V at ff_hot_wcs and 1.98 V at ff_hot. The sweep's 10 uA test flags these corners 0.01 to 0.03 V lower, where a slow tail of a release still flows 2 us after the force (one probed rerun at ff_hot, 1 Ohm, 1.94 V fell from 12 uA to 60 nA within 3 us).

Electrical characteristics
--------------------------

The figures below are those of the CI run on a clean clone of commit ccf053f (``bash .ci/run``, which ran ``signoff run`` on every configuration). In signoff/cenzap.toml the detector, driver, latch and reverse path are their drawn layouts (capacitance only) and the clamp NMOS is its schematic; the macro row runs on the whole drawn macro. Min and max are over the five corners (tt, ss_cold, ss_hot, ff_hot, ff_hot_wcs) and over 20 fixed-seed mismatch samples where the row has them. Typ is the tt corner. The wake-up and rail-step figures are of the drawn leaves with the clamp NMOS as its schematic. The whole drawn macro adds its planes' capacitance between VDD and VSS and draws more displacement current on both testbenches than these figures.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 14 16

   * - Characteristic
     - Limit
     - Min
     - Typ
     - Max
     - Netlist
     - Sign-off rows
   * - Peak rail voltage, 2 kV HBM, whole run
     - 4.0 V max, stretch 3.5 V
     - 2.304 V (ff_hot_wcs)
     - 2.559 V
     - 2.595 V (ss_hot)
     - drawn leaves, clamp schematic
     - main_tt, hbm_peak, hbm_peak_stretch
   * - Largest rail voltage in magnitude, -2 kV HBM
     - 4.0 V max
     - 1.087 V (ss_hot, ff_hot)
     - 1.149 V
     - 1.196 V (ss_cold)
     - drawn leaves, clamp schematic
     - hbm_peak_negative
   * - Peak rail voltage, 2 kV HBM, whole macro
     - 4.0 V max
     - 2.304 V (ff_hot_wcs)
     - 2.585 V
     - 2.628 V (ss_cold)
     - drawn macro
     - ip_hbm_peak
   * - Hold voltage at the VDD pin
     - 1.45 to 2.0 V
     - 1.497 V (ff_hot_wcs, mismatch)
     - 1.730 V
     - 1.841 V (ss_cold, mismatch)
     - drawn leaves, clamp schematic
     - hold_voltage, hold_voltage_mc, hold_voltage_mc_extremes
   * - Clamp current, wake-up 0 to 1.32 V in 1 us through 10 Ohm
     - 1000 uA max
     - 9.08 uA (ff_hot)
     - 10.39 uA
     - 12.05 uA (ss_cold)
     - drawn leaves, clamp schematic
     - wakeup, wakeup_mc
   * - Clamp current, 200 mV step with 10 ns edges at 1.2 and 1.32 V
     - 100 uA max
     - 28.39 uA (ff_hot_wcs)
     - 28.82 uA
     - 28.93 uA (ff_hot)
     - drawn leaves, clamp schematic
     - rail_step
   * - Clamp current from 2 us after a 100 ns forced set, 1.32 V
     - 10,000 nA max
     - 11 nA (ss_cold)
     - 93 nA
     - 380 nA (ff_hot)
     - drawn leaves, clamp schematic
     - release
   * - Clamp current from 2 us after a 100 ns forced set, 1.45 V (the absolute maximum), bus alone and through 10 Ohm
     - 10,000 nA max (the project's own)
     - 42 nA (ss_cold)
     - 182 nA
     - 549 nA (ff_hot)
     - drawn leaves, clamp schematic
     - release_at_rating
   * - Standby current, 1.2 V, 27 C
     - 50 nA max
     - 
     - 0.16 nA
     - 
     - drawn leaves, clamp schematic
     - standby_tt
   * - Standby current, ff, 1.32 V, 85 C
     - 2,000 nA max, stretch 500 nA
     - 
     - 
     - 39.5 nA (ff_hot)
     - drawn leaves, clamp schematic
     - standby_ff, standby_ff_stretch
   * - Clamp drain voltage, 1.33 A for 100 ns, gate on drain
     - 2.7 V max
     - 2.146 V (ff_hot)
     - 2.179 V
     - 2.458 V (ss_hot)
     - drawn clamp
     - clamp_on_voltage
   * - Reverse path forward voltage, 1.33 A for 100 ns
     - 1.5 V max (the project's own)
     - 0.843 V
     - 0.902 V
     - 0.949 V (ss_cold)
     - drawn reverse path
     - reverse_forward_voltage
   * - Model against transistors, peak rail voltage at 2 kV
     - 10 % max
     - 0.003 % (ff_hot_wcs)
     - 6.11 %
     - 6.11 % (tt)
     - model against drawn leaves
     - model_agreement

Every row is met, the stretch rows included. The model misses its 3 % aim at tt. The crossings that the five corners leave out run outside CI (``make crossings``) and are recorded in the crossings notes: 2.904 V HBM peak and 1.924 V hold voltage (mismatch included) at worst, both at ss, -20 C, best-case passives.

.. _model:

Model
-----

A Python model (model/cenzap_model.py) predicts the rail voltage through an HBM zap from the HBM network, the rail, the clamp NMOS's measured current against drain and gate voltage, and a trigger core described by its detector time constant, firing level, gate rise, hold voltage, release delay and static set. It carries the latch state, so it reproduces the releases and re-triggers of the transistor runs. Its parameters come only from block runs at the same corner, made by the command bench ``model`` (model/bench.py) through the corner's extracted netlists, and the same run simulates the whole IP at 2 kV on transistors. The model's figures are listed in the table above under model_agreement, and its curve against HBM level is drawn in the next section.

Curves
------

``make datasheet`` makes the runs behind the curves below into build/datasheet/ and then draws them with doc/curves.py. The PNG files are generated and are not edited by hand. Each curve names its command in its caption. Every curve was drawn on this release's circuit, with the driver's stage 3 on its own supply, by one ``make datasheet`` run on 8 jobs (4 min 44 s of wall time, make layout included). In every run the detector, driver and latch are their extracted layouts (capacitance only) and the clamp NMOS is its schematic.

.. figure:: datasheet_hbm.png

   2 kV HBM at tt and at the corner with the highest peak (ss_hot), first 400 ns. Extracted core, clamp NMOS schematic. From ``signoff sim signoff/cenzap.toml hbm --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs``.

The clamp gate reaches 90 % of the pin 3.89 ns (tt) and 4.10 ns (ss_hot) after the rail starts to rise, and the clamp takes the 1.22 A peak of the zap. The latch then lets go whenever the pin falls under the hold voltage, and the static set turns the clamp back on when the rail climbs again, 6 times at tt and 5 times at ss_hot in the 2 us run. The highest peak follows one of these releases, at 2.559 V at tt and 2.595 V at ss_hot, where the first peak (2.591 V) is nearly as high.

.. figure:: datasheet_hold.png

   Hold voltage at the five corners and over 20 mismatch samples at tt, ss_cold and ff_hot_wcs, with the 1.45 to 2.0 V window. Extracted core, clamp NMOS schematic. From ``signoff sim signoff/cenzap.toml hold``, which runs each hold row at its own corners.

The hold voltage spans 1.497 to 1.841 V over corners and mismatch. That leaves 47 mV to the lower limit at ff_hot_wcs and 159 mV to the upper limit at ss_cold. The 20 mismatch samples spread over 34 to 35 mV at each of their corners, with sigmas of 9.8 to 10.1 mV.

.. figure:: datasheet_wakeup.png

   Largest clamp current during a wake-up from 0 to 1.32 V through 10 Ohm, against the ramp time at the source, at tt, ss_cold and ff_hot. Extracted core, clamp NMOS schematic. From ``signoff sim signoff/cenzap.toml wakeup --corner tt,ss_cold,ff_hot --samples 0 --at tramp=10n,...,2u``, with each run 6 us long.

Ramps of 35 ns or longer keep the current under 1 mA at all three corners (391 uA at ff_hot, 35 ns). The clamp fires on ramps of 30 ns or less at ff_hot, drawing about 110 mA from the 10 Ohm source, and on ramps of 12 ns or less at tt (5.1 mA at 12 ns, 35 mA at 10 ns). The latch cannot hold at 1.32 V, so the firing is brief. At ss_cold no ramp down to 10 ns fires the clamp. From 50 ns up the current falls with the ramp rate, as the IP's displacement current does, and the clamp gate falls from 0.27 V at 50 ns (ss_cold) to 0.05 V at 1 us. At 1 us the current is 9.1 to 12.0 uA, and the specification's 1 us wake-up is 29 times slower than 35 ns, the fastest ramp that stays under 1 mA at every corner.

Note that the ramp is set at the source, behind 10 Ohm into 2 nF (a 20 ns time constant). The edge near 40 ns therefore depends on the supply's impedance, and a stiffer supply was not simulated.

.. figure:: datasheet_tlp.png

   Transmission-line pulse of the whole IP, unpowered: 100 ns pulses with 10 ns edges from 0.1 to 3 A, voltage and current averaged over 70 to 90 ns, at tt and ss_hot. Extracted core, clamp NMOS schematic. From ``make tlp``.

At 1.33 A, the 2 kV HBM peak current, the IP holds its VDD pin at 2.18 V at tt and 2.46 V at ss_hot, and at 3 A at 3.49 and 3.98 V. Under about 0.7 A the pin lies under the hold voltage, where the latch lets go and re-triggers within each pulse, so those points are averages of that train.

.. figure:: hbm_sweep.png

   Peak rail voltage against HBM level, transistors (points, extracted core, clamp NMOS schematic) and model (lines), at the five corners. From ``make hbm-sweep``, recorded in the HBM sweep notes.

At 3 and 4 kV the first peak is the highest. At 0.5 and 1 kV the highest peak follows a release, because the rail then climbs slowly to the static set. The HBM sweep notes give every peak, its current, the peak with the zap path's metal drop added, the number of releases and the model's figure at each level and corner. At 4 kV, which the specification does not judge, ss_hot peaks at 3.961 V on transistors and 4.134 V with the 0.071 Ohm of metal that no simulation includes (2.44 A), and ss_cold at 3.713 and 3.887 V. At 2 kV the metal adds 0.09 V at most (2.681 V at ss_hot). A negative 4 kV zap reaches 1.497 V, and 1.98 V with the reverse path's 0.189 Ohm.

Macro
-----

The whole IP is one drawn macro, the top cell cenzap, 80 x 188.51 um, drawn by the layout scripts in layout/ (``make layout``), which also write its LEF (build/lef/cenzap.lef) with Magic. The clamp NMOS fills the bottom 71.8 um in three rows of 20 um fingers (84, 84 and 82), each row in a p+ guard ring tied to VSS. An n-well ring on VDD (79.4 x 1.5 um) runs across the whole width just above the clamp, tied to the VDD plane, and collects the electrons that the clamp's sources inject when its substrate current lifts the substrate, before they reach the core's n-wells. The reverse path (the kit's diodevss_4kv) lies above the ring, and the trigger core above that, with the latch turned on its side beside the driver and the detector.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Direction and use in the LEF
     - Place
   * - VDD
     - TopMetal2
     - INOUT, POWER
     - bottom edge, x 3.0 to 77.0 um, 6 um deep
   * - VSS
     - TopMetal1
     - INOUT, GROUND
     - bottom edge, x 3.7 to 77.0 um, 4 um deep
   * - HOLD
     - Metal3
     - INOUT, SIGNAL
     - left edge, y 80.2 to 80.6 um

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Placed at (x, y of its lower left corner)
   * - cenzap_clamp
     - 80.0 x 71.8 um
     - 0, 0
   * - cenzap_reverse
     - 22.3 x 46.05 um, placed on its side
     - 28.2, 82.2 um
   * - cenzap_latch
     - 102.6 x 17.8 um, placed on its side
     - 6.5, 82.2 um
   * - cenzap_driver
     - 39.9 x 40.5 um
     - 28.2, 105.5 um
   * - cenzap_detector
     - 38.0 x 40.5 um
     - 28.2, 148.0 um
   * - cenzap (macro)
     - 80.0 x 188.51 um
     -

Extraction gives capacitance only, so no simulated figure includes the macro's metal resistance. ``make layout`` computes it from the drawn straps and cuts with the maximum sheet and cut resistances of the process specification, which equal the kit's technology LEF (0.135 Ohm/sq for Metal1, 0.103 for Metal2 to Metal5, 0.021 for TopMetal1, 0.0145 for TopMetal2, 22 Ohm a contact, 20 Ohm a Via1 to Via4 cut, 4 Ohm a TopVia1, 2.2 Ohm a TopVia2), and holds every cut array and strap that carries pulse current to a rating for 2.67 A for 200 ns.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance
   * - Zap path through the clamp, VDD pin to VSS pin, channel left out
     - 0.071 Ohm
   * - Negative zap path through the reverse path, diode left out
     - 0.189 Ohm (over the 0.1 Ohm budget)
   * - Stage 3 supply, VDD3 from the TopMetal2 plane
     - 0.278 Ohm
   * - Stage 3 supply, VSS3 from the TopMetal1 plane
     - 0.540 Ohm
   * - VDD sense line to the latch, to stages 1 and 2
     - 26.6 Ohm, 31.4 Ohm
   * - VSS sense line to the latch, to stages 1 and 2
     - 23.7 Ohm, 22.8 Ohm

The driver's stage 3, which charges the clamp's 15 pF gate with peaks near 60 mA at 4 kV, takes its supply from the planes, so it drops under 35 mV there. The latch and stages 1 and 2 draw a few milliamperes at most and take VDD and VSS from sense lines tapped at the pins, so the zap current's drop in the planes never reaches the hold voltage.

.. figure:: macro.png

   The drawn macro, from ``make picture``.

Integration
-----------

- Place the macro on the core side of the supply pad that feeds the protected rail, with its bottom edge (the VDD and VSS pins) facing the pad. It is one pad pitch (80 um) wide. It never replaces a kit pad cell, whose ring rails cross the pad on Metal3 to TopMetal1.
- Connect VDD on TopMetal2 and VSS on TopMetal1 across the full 74 um of each pin. The buses from the pad must carry 1.33 A at 2 kV (2.67 A at 4 kV) for about 200 ns. The bench behind every figure here has 0.2 Ohm of bus between the rail and the pins, so a bus of more resistance raises the peak by its drop (0.27 V for each further 0.2 Ohm at 1.33 A).
- The trigger core senses VDD and VSS on lines of its own in the side channels, so the zap current's drop in the macro's planes does not move the hold voltage. Only the driver's stage 3 and the n-well ring take their supply from the planes.
- Do not supply the rail above 1.45 V (Absolute maximum ratings).
- Leave HOLD open in single use.

Not characterised
-----------------

The following are not covered by any run of this release:

- The rows of signoff/cenzap.toml simulate the clamp NMOS as its schematic (one 20 um finger with m = 250 and the drawn clamp's junctions). The drawn clamp is simulated in the clamp's and the macro's own configurations, with its wiring capacitance but no metal resistance.
- No charged-device model (CDM) stress and no latch-up test.
- The n-well ring's diode to the substrate is in no simulated netlist (the kit's LVS deck sees the ring as a tap), so the negative zap figures leave out the current it carries beside the reverse path. The ring's effect on latch-up is not simulated, since the kit's models have no substrate.
- The metal resistance of the planes, the stage 3 feeds and the sense lines is computed by make layout and is in no simulated figure. The HBM sweep notes add the zap path's drop beside each peak.
- HBM is simulated from 0.5 to 4 kV and at -2 and -4 kV (``make hbm-sweep``). No level beyond 4 kV in magnitude is in its range.
- Snapback and the substrate's own paths are not in the kit's models, so the clamp conducts only through its channel and the reverse path only through the kit's diode model.
- Instances with HOLD tied together are not simulated, so the shared trigger is not characterised.
- The thick-oxide devices sit at L 0.45 um, although their gates are rated for 3.3 V only from L 0.6 um (NMOS) and 0.5 um (PMOS). In the 2 kV runs the pin reaches 2.64 V and the clamp gate 2.35 V at most, for a few hundred nanoseconds. Oxide lifetime under repeated zaps is not assessed.
