HBM sweep
=========

cenzap clamps the 1.2 V core rail with a 5,000 um NMOS, whose gate the latch holds high while the pin stays above the hold voltage. During a zap the latch can let go and set again several times, so the highest rail voltage may come after the first peak. The specification limits the peak rail voltage at 2 kV only. This sweep records it from 0.5 to 4 kV at the corners tt, ss_cold, ss_hot, ff_hot, ff_hot_wcs, on transistors and in the Python model. The figures at other levels are recorded, not judged.

The transistor figures come from the hbm testbench with its level set by the kv parameter. The detector, driver and latch are their extracted layouts (parasitics "c") and the clamp NMOS is its schematic. The model figures are the Python model's curve, written by its command bench (model_curve.csv in each corner's run folder).

- Peak is the highest rail voltage over the whole run.
- First peak is the highest rail voltage before the first release.
- Releases count the times HOLD fell through half the pin voltage while the pin was above 0.2 V.
- Model against transistors is the model's peak less the transistors' peak, over the transistors' peak.

benches/hbm_sweep.py collected the runs and wrote this page and hbm_sweep.png. ``make hbm-sweep`` ran:

- ``signoff sim signoff/cenzap.toml hbm --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs --samples 0 --at kv=0.5,1,2,3,4 -j 2 --out build/hbm_sweep/hbm``
- ``signoff sim signoff/cenzap.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs --samples 0 -j 2 --out build/hbm_sweep/model``

The two simulations took 9 min 22 s of wall time.

Results
-------

.. image:: hbm_sweep.png
   :alt: Peak rail voltage against HBM level at each corner

The points are transistors and the lines the model, one colour a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - HBM (kV)
     - Peak (V)
     - First peak (V)
     - Releases
     - Model peak (V)
     - Model releases
     - Model against transistors
   * - tt
     - 0.5
     - 2.261
     - 1.328
     - 4
     - failed
     - failed
     -
   * - tt
     - 1
     - 2.304
     - 1.696
     - 5
     - failed
     - failed
     -
   * - tt
     - 2
     - 2.599
     - 2.340
     - 7
     - failed
     - failed
     -
   * - tt
     - 3
     - 2.950
     - 2.950
     - 7
     - failed
     - failed
     -
   * - tt
     - 4
     - 3.539
     - 3.539
     - 7
     - failed
     - failed
     -
   * - ss_cold
     - 0.5
     - 2.529
     - 1.392
     - 3
     - failed
     - failed
     -
   * - ss_cold
     - 1
     - 2.381
     - 1.757
     - 5
     - failed
     - failed
     -
   * - ss_cold
     - 2
     - 2.630
     - 2.419
     - 7
     - failed
     - failed
     -
   * - ss_cold
     - 3
     - 3.061
     - 3.061
     - 7
     - failed
     - failed
     -
   * - ss_cold
     - 4
     - 3.657
     - 3.657
     - 7
     - failed
     - failed
     -
   * - ss_hot
     - 0.5
     - 2.305
     - 1.447
     - 3
     - failed
     - failed
     -
   * - ss_hot
     - 1
     - 2.372
     - 1.867
     - 5
     - failed
     - failed
     -
   * - ss_hot
     - 2
     - 2.647
     - 2.595
     - 6
     - failed
     - failed
     -
   * - ss_hot
     - 3
     - 3.278
     - 3.278
     - 6
     - failed
     - failed
     -
   * - ss_hot
     - 4
     - 3.881
     - 3.881
     - 6
     - failed
     - failed
     -
   * - ff_hot
     - 0.5
     - 1.982
     - 1.275
     - 4
     - failed
     - failed
     -
   * - ff_hot
     - 1
     - 2.219
     - 1.660
     - 6
     - failed
     - failed
     -
   * - ff_hot
     - 2
     - 2.393
     - 2.309
     - 7
     - failed
     - failed
     -
   * - ff_hot
     - 3
     - 2.907
     - 2.907
     - 7
     - failed
     - failed
     -
   * - ff_hot
     - 4
     - 3.481
     - 3.481
     - 7
     - failed
     - failed
     -
   * - ff_hot_wcs
     - 0.5
     - 1.813
     - 1.275
     - 4
     - failed
     - failed
     -
   * - ff_hot_wcs
     - 1
     - 2.007
     - 1.659
     - 5
     - failed
     - failed
     -
   * - ff_hot_wcs
     - 2
     - 2.309
     - 2.309
     - 6
     - failed
     - failed
     -
   * - ff_hot_wcs
     - 3
     - 2.906
     - 2.906
     - 6
     - failed
     - failed
     -
   * - ff_hot_wcs
     - 4
     - 3.481
     - 3.481
     - 6
     - failed
     - failed
     -

Failures
--------

A run that failed has no figure. ``make hbm-sweep`` exits non-zero while any run fails.

.. list-table::
   :header-rows: 1

   * - Corner
     - HBM (kV)
     - Netlist
     - Reason
   * - tt, ss_cold, ss_hot, ff_hot, ff_hot_wcs
     - 0.5, 1, 2, 3, 4
     - model
     - SIGNOFF ERROR: there is no bench model; there are: hbm, hold, wakeup, step, release, standby, blocks
