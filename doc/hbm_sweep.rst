HBM sweep
=========

cenzap clamps the 1.2 V core rail with a 5,000 um NMOS, whose gate the latch holds high while the pin stays above the hold voltage. During a zap the latch can let go and set again several times, so the highest rail voltage may come after the first peak. The specification limits the peak rail voltage at 2 kV only. This sweep records it from 0.5 to 4 kV at the corners tt, ss_cold, ss_hot, ff_hot, ff_hot_wcs, on transistors and in the Python model. The figures at other levels are recorded, not judged.

The transistor figures come from the hbm testbench with its level set by the kv parameter. The detector, driver and latch are their extracted layouts (parasitics "c") and the clamp NMOS is its schematic. The model figures are the Python model's curve, written by its command bench (model_curve.csv in each corner's run folder).

- Peak is the highest rail voltage over the whole run.
- Peak current is the highest current into the IP's VDD pin.
- Peak plus metal adds the drop of that current in the zap path's metal inside the IP, 0.071 Ohm as make layout computed it from the drawn geometry with the maximum sheet and cut resistances. No simulation includes that metal, because extraction gives capacitance only.
- First peak is the highest rail voltage before the first release.
- Releases count the times HOLD fell through half the pin voltage while the pin was above 0.2 V.
- Model against transistors is the model's peak less the transistors' peak, over the transistors' peak.

benches/hbm_sweep.py collected the runs and wrote this page and hbm_sweep.png. ``make hbm-sweep`` ran:

- ``signoff sim signoff/cenzap.toml hbm --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs --samples 0 --at kv=0.5,1,2,3,4,-2,-4 -j 8 --out build/hbm_sweep/hbm``
- ``env CENZAP_MODEL_LEVELS=0.5,1,2,3,4 signoff sim signoff/cenzap.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_wcs --samples 0 -j 8 --out build/hbm_sweep/model``

The two simulations took 8 min 33 s of wall time.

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
     - Peak current (A)
     - Peak plus metal (V)
     - First peak (V)
     - Releases
     - Model peak (V)
     - Model releases
     - Model against transistors
   * - tt
     - 0.5
     - 2.269
     - 0.646
     - 2.314
     - 1.326
     - 3
     - 2.373
     - 5
     - +4.6 %
   * - tt
     - 1
     - 2.262
     - 0.723
     - 2.314
     - 1.693
     - 5
     - 2.393
     - 7
     - +5.8 %
   * - tt
     - 2
     - 2.559
     - 1.219
     - 2.646
     - 2.336
     - 6
     - 2.403
     - 7
     - -6.1 %
   * - tt
     - 3
     - 2.945
     - 1.836
     - 3.076
     - 2.945
     - 6
     - 2.947
     - 7
     - +0.1 %
   * - tt
     - 4
     - 3.550
     - 2.453
     - 3.724
     - 3.550
     - 6
     - 3.553
     - 7
     - +0.1 %
   * - ss_cold
     - 0.5
     - 2.199
     - 0.620
     - 2.243
     - 1.390
     - 3
     - 2.535
     - 5
     - +15.3 %
   * - ss_cold
     - 1
     - 2.524
     - 0.778
     - 2.579
     - 1.754
     - 4
     - 2.540
     - 7
     - +0.6 %
   * - ss_cold
     - 2
     - 2.585
     - 1.217
     - 2.672
     - 2.415
     - 6
     - 2.540
     - 8
     - -1.7 %
   * - ss_cold
     - 3
     - 3.061
     - 1.832
     - 3.191
     - 3.061
     - 6
     - 3.063
     - 8
     - +0.1 %
   * - ss_cold
     - 4
     - 3.713
     - 2.445
     - 3.887
     - 3.713
     - 6
     - 3.717
     - 8
     - +0.1 %
   * - ss_hot
     - 0.5
     - 2.184
     - 0.543
     - 2.223
     - 1.446
     - 3
     - 2.314
     - 5
     - +6.0 %
   * - ss_hot
     - 1
     - 2.349
     - 0.665
     - 2.396
     - 1.864
     - 4
     - 2.303
     - 6
     - -1.9 %
   * - ss_hot
     - 2
     - 2.595
     - 1.211
     - 2.681
     - 2.591
     - 5
     - 2.592
     - 6
     - -0.1 %
   * - ss_hot
     - 3
     - 3.279
     - 1.825
     - 3.409
     - 3.279
     - 5
     - 3.282
     - 6
     - +0.1 %
   * - ss_hot
     - 4
     - 3.961
     - 2.439
     - 4.134
     - 3.961
     - 5
     - 3.966
     - 6
     - +0.1 %
   * - ff_hot
     - 0.5
     - 2.000
     - 0.560
     - 2.040
     - 1.274
     - 4
     - 2.261
     - 5
     - +13.0 %
   * - ff_hot
     - 1
     - 2.186
     - 0.713
     - 2.236
     - 1.657
     - 5
     - 2.331
     - 7
     - +6.7 %
   * - ff_hot
     - 2
     - 2.323
     - 1.219
     - 2.409
     - 2.305
     - 6
     - 2.353
     - 7
     - +1.3 %
   * - ff_hot
     - 3
     - 2.901
     - 1.838
     - 3.032
     - 2.901
     - 6
     - 2.903
     - 7
     - +0.1 %
   * - ff_hot
     - 4
     - 3.480
     - 2.456
     - 3.655
     - 3.480
     - 6
     - 3.484
     - 7
     - +0.1 %
   * - ff_hot_wcs
     - 0.5
     - 1.848
     - 0.441
     - 1.879
     - 1.273
     - 3
     - 1.627
     - 7
     - -12.0 %
   * - ff_hot_wcs
     - 1
     - 1.984
     - 0.601
     - 2.026
     - 1.657
     - 4
     - 1.704
     - 9
     - -14.1 %
   * - ff_hot_wcs
     - 2
     - 2.304
     - 1.219
     - 2.391
     - 2.304
     - 5
     - 2.304
     - 9
     - +0.0 %
   * - ff_hot_wcs
     - 3
     - 2.901
     - 1.838
     - 3.031
     - 2.901
     - 5
     - 2.903
     - 8
     - +0.1 %
   * - ff_hot_wcs
     - 4
     - 3.480
     - 2.456
     - 3.655
     - 3.480
     - 5
     - 3.483
     - 8
     - +0.1 %

Negative zaps
-------------

A negative zap drives VSS above VDD. The reverse path carries it, and the latch is never powered, so the figure is the rail's largest voltage in magnitude, on transistors alone (the model covers positive zaps only). The crosses in the picture are these peaks at the level's magnitude. Plus metal adds the drop of the largest current in the reverse path's metal, 0.189 Ohm as make layout computed it.

.. list-table::
   :header-rows: 1

   * - Corner
     - HBM (kV)
     - Largest rail voltage in magnitude (V)
     - Largest current in magnitude (A)
     - Plus metal (V)
   * - tt
     - -2
     - 1.149
     - 1.263
     - 1.387
   * - tt
     - -4
     - 1.455
     - 2.539
     - 1.935
   * - ss_cold
     - -2
     - 1.196
     - 1.262
     - 1.435
   * - ss_cold
     - -4
     - 1.497
     - 2.539
     - 1.977
   * - ss_hot
     - -2
     - 1.087
     - 1.263
     - 1.326
   * - ss_hot
     - -4
     - 1.400
     - 2.539
     - 1.880
   * - ff_hot
     - -2
     - 1.087
     - 1.263
     - 1.326
   * - ff_hot
     - -4
     - 1.400
     - 2.539
     - 1.880
   * - ff_hot_wcs
     - -2
     - 1.087
     - 1.263
     - 1.326
   * - ff_hot_wcs
     - -4
     - 1.400
     - 2.539
     - 1.880

Failures
--------

Every run finished and was measured.
