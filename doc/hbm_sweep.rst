HBM sweep
=========

cenzap clamps the 1.2 V core rail with a 5,000 um NMOS, whose gate the latch holds high while the pin stays above the hold voltage. During a zap the latch can let go and set again several times, so the highest rail voltage may come after the first peak. The specification limits the peak rail voltage at 2 kV only. This sweep records it from 0.5 to 4 kV at the corners tt, ss_cold, ss_hot, ff_hot, ff_hot_wcs, on transistors and in the Python model. The figures at other levels are recorded, not judged.

The transistor figures come from the hbm testbench with its level set by the kv parameter. The detector, driver and latch are their extracted layouts (parasitics "c") and the clamp NMOS is its schematic. The model figures are the Python model's curve, written by its command bench (model_curve.csv in each corner's run folder).

- Peak is the highest rail voltage over the whole run.
- First peak is the highest rail voltage before the first release.
- Releases count the times HOLD fell through half the pin voltage while the pin was above 0.2 V.
- Model against transistors is the model's peak less the transistors' peak, over the transistors' peak.

benches/hbm_sweep.py collected the runs and wrote this page and hbm_sweep.png. ``make hbm-sweep`` ran:

- ``signoff sim signoff/cenzap.toml hbm --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs --samples 0 --at kv=0.5,1,2,3,4 -j 8 --out build/hbm_sweep/hbm``
- ``env CENZAP_MODEL_LEVELS=0.5,1,2,3,4 signoff sim signoff/cenzap.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs --samples 0 -j 8 --out build/hbm_sweep/model``

The two simulations took 5 min 30 s of wall time.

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
     - 2.369
     - 6
     - +4.8 %
   * - tt
     - 1
     - 2.304
     - 1.696
     - 5
     - 2.421
     - 8
     - +5.1 %
   * - tt
     - 2
     - 2.599
     - 2.340
     - 7
     - 2.475
     - 10
     - -4.8 %
   * - tt
     - 3
     - 2.950
     - 2.950
     - 7
     - 2.946
     - 9
     - -0.1 %
   * - tt
     - 4
     - 3.539
     - 3.539
     - 7
     - 3.535
     - 9
     - -0.1 %
   * - ss_cold
     - 0.5
     - 2.529
     - 1.392
     - 3
     - 2.553
     - 6
     - +0.9 %
   * - ss_cold
     - 1
     - 2.381
     - 1.757
     - 5
     - 2.551
     - 8
     - +7.2 %
   * - ss_cold
     - 2
     - 2.630
     - 2.419
     - 7
     - 2.550
     - 9
     - -3.0 %
   * - ss_cold
     - 3
     - 3.061
     - 3.061
     - 7
     - 3.057
     - 9
     - -0.1 %
   * - ss_cold
     - 4
     - 3.657
     - 3.657
     - 7
     - 3.650
     - 9
     - -0.2 %
   * - ss_hot
     - 0.5
     - 2.305
     - 1.447
     - 3
     - 2.446
     - 5
     - +6.1 %
   * - ss_hot
     - 1
     - 2.372
     - 1.867
     - 5
     - 2.547
     - 7
     - +7.4 %
   * - ss_hot
     - 2
     - 2.647
     - 2.595
     - 6
     - 2.600
     - 7
     - -1.8 %
   * - ss_hot
     - 3
     - 3.278
     - 3.278
     - 6
     - 3.275
     - 7
     - -0.1 %
   * - ss_hot
     - 4
     - 3.881
     - 3.881
     - 6
     - 3.876
     - 7
     - -0.1 %
   * - ff_hot
     - 0.5
     - 1.982
     - 1.275
     - 4
     - 2.171
     - 6
     - +9.5 %
   * - ff_hot
     - 1
     - 2.219
     - 1.660
     - 6
     - 2.328
     - 9
     - +4.9 %
   * - ff_hot
     - 2
     - 2.393
     - 2.309
     - 7
     - 2.374
     - 9
     - -0.8 %
   * - ff_hot
     - 3
     - 2.907
     - 2.907
     - 7
     - 2.902
     - 9
     - -0.1 %
   * - ff_hot
     - 4
     - 3.481
     - 3.481
     - 7
     - 3.477
     - 9
     - -0.1 %
   * - ff_hot_wcs
     - 0.5
     - 1.813
     - 1.275
     - 4
     - 1.913
     - 7
     - +5.5 %
   * - ff_hot_wcs
     - 1
     - 2.007
     - 1.659
     - 5
     - 2.100
     - 9
     - +4.6 %
   * - ff_hot_wcs
     - 2
     - 2.309
     - 2.309
     - 6
     - 2.304
     - 9
     - -0.2 %
   * - ff_hot_wcs
     - 3
     - 2.906
     - 2.906
     - 6
     - 2.902
     - 9
     - -0.1 %
   * - ff_hot_wcs
     - 4
     - 3.481
     - 3.481
     - 6
     - 3.477
     - 9
     - -0.1 %

Failures
--------

Every run finished and was measured.
