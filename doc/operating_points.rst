Operating points
================

The operating points below are those of the whole driver at rest, with PD low, both inputs at 1.5 V
through 50 Ohm and the load of the other testbenches (10 kOhm across the outputs and 10 pF from each
output to AVSS). They are simulated on the schematic netlists with estimated wire loads, because the
devices are read by instance name, which extraction renumbers. The operating point of every run converged
without ngspice's transient fallback.

The figures are typed out by ``python3 -m gopeli.oppoint table`` (``make oppoints``) from the runs at tt,
ss_hot and ff_cold in build/oppoint/tt/spec/oppoint/tt, build/oppoint/ss_hot/spec/oppoint/ss_hot and
build/oppoint/ff_cold/spec/oppoint/ff_cold. Each run is made by ``signoff sim
signoff/gopeli_schematic.toml oppoint --corner C``, with C the corner.

Currents, voltages and transconductances are magnitudes as the PSP model reports them, so PMOS and NMOS
devices read alike. Vdsat is the model's drain saturation voltage.

Derived figures
---------------

The mirror ratios are the drain currents of the mirror over those of its diode. The input pair's gm is
that of M1 alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
   * - VBP mirror, M0 over MB2
     -
     - 31
     - 30.97
     - 31.02
   * - CMFB mirror, M3A over ME3
     -
     - 1.619
     - 1.62
     - 1.619
   * - M5 Vds - Vdsat
     - mV
     - 343.3
     - 343.1
     - 308.9
   * - M6 Vds - Vdsat
     - mV
     - 343.3
     - 343.1
     - 308.9
   * - M7 Vds - Vdsat
     - mV
     - 1313
     - 739.4
     - 1858
   * - M8 Vds - Vdsat
     - mV
     - 1313
     - 739.4
     - 1858
   * - M9 Vds - Vdsat
     - mV
     - 107.5
     - 126
     - 93.75
   * - M10 Vds - Vdsat
     - mV
     - 107.5
     - 126
     - 93.75
   * - gm of M9 over gm of M1
     -
     - 0.03935
     - 0.04176
     - 0.03694
   * - gm of M3A and M3B over gm of M1
     -
     - 0.2045
     - 0.2071
     - 0.1972

Devices at tt
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - Id, uA
     - Vgs, V
     - Vds, V
     - Vdsat, V
     - Vds - Vdsat, V
     - gm, uS
   * - xcore.xota.xm0
     - 633.827
     - 1.006
     - 1.179
     - 0.264
     - 0.916
     - 3285.1
   * - xcore.xota.xm1
     - 316.913
     - 0.620
     - 1.515
     - 0.110
     - 1.405
     - 6290.8
   * - xcore.xota.xm2
     - 316.913
     - 0.620
     - 1.515
     - 0.110
     - 1.405
     - 6290.8
   * - xcore.xota.xm7
     - 99.106
     - 1.263
     - 1.589
     - 0.276
     - 1.313
     - 516.3
   * - xcore.xota.xm8
     - 99.106
     - 1.263
     - 1.589
     - 0.276
     - 1.313
     - 516.3
   * - xcore.xota.xm9
     - 99.106
     - 1.436
     - 0.605
     - 0.498
     - 0.108
     - 247.6
   * - xcore.xota.xm10
     - 99.106
     - 1.436
     - 0.605
     - 0.498
     - 0.108
     - 247.6
   * - xcore.xota.xm13
     - 1123.890
     - 1.006
     - 1.799
     - 0.264
     - 1.535
     - 5823.2
   * - xcore.xota.xm14
     - 1123.890
     - 1.006
     - 1.799
     - 0.264
     - 1.535
     - 5823.2
   * - xcore.xota.xmc3
     - 0.000
     - 0.000
     - 0.605
     - 0.101
     - 0.504
     - 0.0
   * - xcore.xota.xmc4
     - 0.000
     - 0.000
     - 0.605
     - 0.101
     - 0.504
     - 0.0
   * - xcore.xcmfb.xme0a
     - 202.737
     - 1.006
     - 0.908
     - 0.264
     - 0.644
     - 1050.8
   * - xcore.xcmfb.xme0b
     - 202.739
     - 1.006
     - 0.909
     - 0.264
     - 0.645
     - 1050.9
   * - xcore.xcmfb.xme1
     - 202.531
     - 0.891
     - 1.124
     - 0.205
     - 0.919
     - 1434.2
   * - xcore.xcmfb.xme2
     - 202.945
     - 0.891
     - 1.122
     - 0.205
     - 0.918
     - 1435.9
   * - xbias.xmb2
     - 20.445
     - 1.006
     - 1.006
     - 0.263
     - 0.743
     - 106.1
   * - xbias.xmb4
     - 10.017
     - 1.436
     - 1.436
     - 0.497
     - 0.939
     - 25.3
   * - xbias.xmb6
     - 10.006
     - 1.868
     - 1.868
     - 0.755
     - 1.113
     - 15.8
   * - xbias.xmb7
     - 10.421
     - 1.006
     - 1.808
     - 0.263
     - 1.544
     - 54.1
   * - xbias.xmi1
     - 0.000
     - 3.300
     - 0.000
     - 1.670
     - -1.670
     - 0.0
   * - xbias.xmk3
     - 0.000
     - 0.000
     - 1.006
     - 0.101
     - 0.905
     - 0.0
   * - xbias.xmk4
     - 0.000
     - 0.000
     - 1.436
     - 0.101
     - 1.335
     - 0.0
   * - xbias.xmk5
     - 0.000
     - 0.000
     - 1.868
     - 0.101
     - 1.767
     - 0.0
   * - xcore.xota.xm3a
     - 327.969
     - 1.268
     - 0.606
     - 0.509
     - 0.097
     - 1001.8
   * - xcore.xota.xm3b
     - 88.051
     - 1.230
     - 0.606
     - 0.485
     - 0.121
     - 284.4
   * - xcore.xota.xm4a
     - 327.969
     - 1.268
     - 0.606
     - 0.509
     - 0.097
     - 1001.8
   * - xcore.xota.xm4b
     - 88.051
     - 1.230
     - 0.606
     - 0.485
     - 0.121
     - 284.4
   * - xcore.xota.xm5
     - 99.106
     - 0.886
     - 0.499
     - 0.156
     - 0.343
     - 1252.8
   * - xcore.xota.xm6
     - 99.106
     - 0.886
     - 0.499
     - 0.156
     - 0.343
     - 1252.8
   * - xcore.xota.xm11
     - 1123.560
     - 1.105
     - 1.501
     - 0.359
     - 1.142
     - 4248.9
   * - xcore.xota.xm12
     - 1123.560
     - 1.105
     - 1.501
     - 0.359
     - 1.142
     - 4248.9
   * - xcore.xota.xmc1
     - 0.000
     - 0.000
     - 1.105
     - 0.103
     - 1.003
     - 0.0
   * - xcore.xota.xmc2
     - 0.000
     - 0.000
     - 1.105
     - 0.103
     - 1.003
     - 0.0
   * - xcore.xota.xmc5
     - 0.000
     - 0.000
     - 2.121
     - 0.103
     - 2.018
     - 0.0
   * - xcore.xota.xmc6
     - 0.000
     - 0.000
     - 0.606
     - 0.103
     - 0.503
     - 0.0
   * - xcore.xota.xmc7
     - 0.000
     - 0.000
     - 0.606
     - 0.103
     - 0.503
     - 0.0
   * - xcore.xcmfb.xme3
     - 202.531
     - 1.268
     - 0.597
     - 0.509
     - 0.088
     - 618.0
   * - xcore.xcmfb.xme4
     - 202.945
     - 1.269
     - 0.597
     - 0.510
     - 0.087
     - 618.7
   * - xcore.xcmfb.xme5
     - 202.531
     - 0.895
     - 0.671
     - 0.162
     - 0.509
     - 2424.2
   * - xcore.xcmfb.xme6
     - 202.945
     - 0.896
     - 0.672
     - 0.162
     - 0.510
     - 2427.4
   * - xcore.xcmfb.xmec
     - 0.000
     - 0.000
     - 1.268
     - 0.103
     - 1.166
     - 0.0
   * - xbias.xmb0
     - 10.000
     - 1.230
     - 1.230
     - 0.485
     - 0.745
     - 32.4
   * - xbias.xmb1
     - 20.444
     - 1.230
     - 2.294
     - 0.485
     - 1.809
     - 66.2
   * - xbias.xmb3
     - 10.017
     - 1.230
     - 1.864
     - 0.485
     - 1.379
     - 32.5
   * - xbias.xmb5
     - 10.006
     - 1.230
     - 1.432
     - 0.485
     - 0.947
     - 32.4
   * - xbias.xmb8
     - 10.421
     - 1.371
     - 1.371
     - 0.552
     - 0.819
     - 29.4
   * - xbias.xmi2
     - 0.000
     - 0.000
     - 3.300
     - 0.103
     - 3.197
     - 0.0
   * - xbias.xmk1
     - 0.000
     - 0.000
     - 1.230
     - 0.103
     - 1.128
     - 0.0
   * - xbias.xmk2
     - 0.000
     - 0.000
     - 1.492
     - 0.103
     - 1.390
     - 0.0

Devices at ss_hot
-----------------

.. list-table::
   :header-rows: 1

   * - Device
     - Id, uA
     - Vgs, V
     - Vds, V
     - Vdsat, V
     - Vds - Vdsat, V
     - gm, uS
   * - xcore.xota.xm0
     - 631.558
     - 1.024
     - 0.938
     - 0.307
     - 0.631
     - 2759.6
   * - xcore.xota.xm1
     - 315.775
     - 0.563
     - 1.359
     - 0.136
     - 1.223
     - 5007.3
   * - xcore.xota.xm2
     - 315.775
     - 0.563
     - 1.359
     - 0.136
     - 1.223
     - 5007.3
   * - xcore.xota.xm7
     - 99.115
     - 1.340
     - 1.064
     - 0.324
     - 0.739
     - 439.0
   * - xcore.xota.xm8
     - 99.115
     - 1.340
     - 1.064
     - 0.324
     - 0.739
     - 439.0
   * - xcore.xota.xm9
     - 99.115
     - 1.527
     - 0.704
     - 0.579
     - 0.126
     - 209.1
   * - xcore.xota.xm10
     - 99.115
     - 1.527
     - 0.704
     - 0.579
     - 0.126
     - 209.1
   * - xcore.xota.xm13
     - 1120.050
     - 1.024
     - 1.503
     - 0.307
     - 1.196
     - 4896.8
   * - xcore.xota.xm14
     - 1120.050
     - 1.024
     - 1.503
     - 0.307
     - 1.196
     - 4896.8
   * - xcore.xota.xmc3
     - 0.000
     - 0.000
     - 0.704
     - 0.127
     - 0.577
     - 0.0
   * - xcore.xota.xmc4
     - 0.000
     - 0.000
     - 0.704
     - 0.127
     - 0.577
     - 0.0
   * - xcore.xcmfb.xme0a
     - 201.345
     - 1.024
     - 0.616
     - 0.307
     - 0.309
     - 877.1
   * - xcore.xcmfb.xme0b
     - 201.330
     - 1.024
     - 0.614
     - 0.307
     - 0.307
     - 877.0
   * - xcore.xcmfb.xme1
     - 201.954
     - 0.887
     - 1.018
     - 0.241
     - 0.777
     - 1202.1
   * - xcore.xcmfb.xme2
     - 200.721
     - 0.886
     - 1.022
     - 0.240
     - 0.782
     - 1197.9
   * - xbias.xmb2
     - 20.390
     - 1.024
     - 1.024
     - 0.307
     - 0.717
     - 89.2
   * - xbias.xmb4
     - 10.004
     - 1.527
     - 1.527
     - 0.578
     - 0.949
     - 21.3
   * - xbias.xmb6
     - 9.985
     - 2.045
     - 2.045
     - 0.878
     - 1.167
     - 13.3
   * - xbias.xmb7
     - 10.323
     - 1.024
     - 1.380
     - 0.306
     - 1.073
     - 45.2
   * - xbias.xmi1
     - 0.000
     - 3.000
     - 0.000
     - 1.474
     - -1.474
     - 0.0
   * - xbias.xmk3
     - 0.000
     - 0.000
     - 1.024
     - 0.127
     - 0.897
     - 0.0
   * - xbias.xmk4
     - 0.000
     - 0.000
     - 1.527
     - 0.127
     - 1.400
     - 0.0
   * - xbias.xmk5
     - 0.000
     - 0.000
     - 2.045
     - 0.127
     - 1.917
     - 0.0
   * - xcore.xota.xm3a
     - 327.088
     - 1.366
     - 0.703
     - 0.591
     - 0.112
     - 806.8
   * - xcore.xota.xm3b
     - 87.806
     - 1.319
     - 0.703
     - 0.561
     - 0.142
     - 230.4
   * - xcore.xota.xm4a
     - 327.088
     - 1.366
     - 0.703
     - 0.591
     - 0.112
     - 806.8
   * - xcore.xota.xm4b
     - 87.806
     - 1.319
     - 0.703
     - 0.561
     - 0.142
     - 230.4
   * - xcore.xota.xm5
     - 99.115
     - 0.918
     - 0.529
     - 0.186
     - 0.343
     - 1063.2
   * - xcore.xota.xm6
     - 99.115
     - 0.918
     - 0.529
     - 0.186
     - 0.343
     - 1063.2
   * - xcore.xota.xm11
     - 1121.040
     - 1.232
     - 1.497
     - 0.447
     - 1.050
     - 3369.5
   * - xcore.xota.xm12
     - 1121.040
     - 1.232
     - 1.497
     - 0.447
     - 1.050
     - 3369.5
   * - xcore.xota.xmc1
     - 0.000
     - 0.000
     - 1.232
     - 0.129
     - 1.103
     - 0.0
   * - xcore.xota.xmc2
     - 0.000
     - 0.000
     - 1.232
     - 0.129
     - 1.103
     - 0.0
   * - xcore.xota.xmc5
     - 0.000
     - 0.000
     - 2.062
     - 0.129
     - 1.933
     - 0.0
   * - xcore.xota.xmc6
     - 0.000
     - 0.000
     - 0.703
     - 0.129
     - 0.574
     - 0.0
   * - xcore.xota.xmc7
     - 0.000
     - 0.000
     - 0.703
     - 0.129
     - 0.574
     - 0.0
   * - xcore.xcmfb.xme3
     - 201.954
     - 1.366
     - 0.692
     - 0.591
     - 0.101
     - 497.3
   * - xcore.xcmfb.xme4
     - 200.721
     - 1.364
     - 0.693
     - 0.589
     - 0.103
     - 495.9
   * - xcore.xcmfb.xme5
     - 201.954
     - 0.928
     - 0.674
     - 0.192
     - 0.482
     - 2057.5
   * - xcore.xcmfb.xme6
     - 200.721
     - 0.928
     - 0.671
     - 0.192
     - 0.479
     - 2049.4
   * - xcore.xcmfb.xmec
     - 0.000
     - 0.000
     - 1.366
     - 0.129
     - 1.237
     - 0.0
   * - xbias.xmb0
     - 10.000
     - 1.319
     - 1.319
     - 0.562
     - 0.757
     - 26.4
   * - xbias.xmb1
     - 20.390
     - 1.319
     - 1.976
     - 0.562
     - 1.414
     - 53.9
   * - xbias.xmb3
     - 10.004
     - 1.319
     - 1.473
     - 0.562
     - 0.911
     - 26.4
   * - xbias.xmb5
     - 9.985
     - 1.319
     - 0.955
     - 0.562
     - 0.394
     - 26.4
   * - xbias.xmb8
     - 10.323
     - 1.486
     - 1.486
     - 0.642
     - 0.844
     - 23.7
   * - xbias.xmi2
     - 0.000
     - 0.000
     - 3.000
     - 0.129
     - 2.871
     - 0.0
   * - xbias.xmk1
     - 0.000
     - 0.000
     - 1.319
     - 0.129
     - 1.190
     - 0.0
   * - xbias.xmk2
     - 0.000
     - 0.000
     - 1.620
     - 0.129
     - 1.492
     - 0.0

Devices at ff_cold
------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Id, uA
     - Vgs, V
     - Vds, V
     - Vdsat, V
     - Vds - Vdsat, V
     - gm, uS
   * - xcore.xota.xm0
     - 636.358
     - 0.972
     - 1.455
     - 0.228
     - 1.227
     - 3856.7
   * - xcore.xota.xm1
     - 318.179
     - 0.644
     - 1.608
     - 0.088
     - 1.520
     - 7847.7
   * - xcore.xota.xm2
     - 318.179
     - 0.644
     - 1.608
     - 0.088
     - 1.520
     - 7847.7
   * - xcore.xota.xm7
     - 99.102
     - 1.183
     - 2.096
     - 0.238
     - 1.858
     - 599.6
   * - xcore.xota.xm8
     - 99.102
     - 1.183
     - 2.096
     - 0.238
     - 1.858
     - 599.6
   * - xcore.xota.xm9
     - 99.102
     - 1.343
     - 0.524
     - 0.431
     - 0.094
     - 289.9
   * - xcore.xota.xm10
     - 99.102
     - 1.343
     - 0.524
     - 0.431
     - 0.094
     - 289.9
   * - xcore.xota.xm13
     - 1128.500
     - 0.972
     - 2.097
     - 0.228
     - 1.869
     - 6834.5
   * - xcore.xota.xm14
     - 1128.500
     - 0.972
     - 2.097
     - 0.228
     - 1.869
     - 6834.5
   * - xcore.xota.xmc3
     - 0.000
     - 0.000
     - 0.524
     - 0.079
     - 0.446
     - 0.0
   * - xcore.xota.xmc4
     - 0.000
     - 0.000
     - 0.524
     - 0.079
     - 0.446
     - 0.0
   * - xcore.xcmfb.xme0a
     - 203.778
     - 0.972
     - 1.224
     - 0.228
     - 0.996
     - 1235.5
   * - xcore.xcmfb.xme0b
     - 203.782
     - 0.972
     - 1.225
     - 0.228
     - 0.998
     - 1235.5
   * - xcore.xcmfb.xme1
     - 203.157
     - 0.874
     - 1.190
     - 0.175
     - 1.015
     - 1688.7
   * - xcore.xcmfb.xme2
     - 204.403
     - 0.875
     - 1.186
     - 0.175
     - 1.011
     - 1694.5
   * - xbias.xmb2
     - 20.515
     - 0.972
     - 0.972
     - 0.228
     - 0.745
     - 124.5
   * - xbias.xmb4
     - 10.032
     - 1.343
     - 1.343
     - 0.430
     - 0.913
     - 29.6
   * - xbias.xmb6
     - 10.023
     - 1.707
     - 1.707
     - 0.654
     - 1.053
     - 18.5
   * - xbias.xmb7
     - 10.535
     - 0.972
     - 2.215
     - 0.228
     - 1.987
     - 63.8
   * - xbias.xmi1
     - 0.000
     - 3.600
     - 0.000
     - 1.877
     - -1.877
     - 0.0
   * - xbias.xmk3
     - 0.000
     - 0.000
     - 0.972
     - 0.079
     - 0.894
     - 0.0
   * - xbias.xmk4
     - 0.000
     - 0.000
     - 1.343
     - 0.079
     - 1.264
     - 0.0
   * - xbias.xmk5
     - 0.000
     - 0.000
     - 1.707
     - 0.079
     - 1.628
     - 0.0
   * - xcore.xota.xm3a
     - 328.915
     - 1.187
     - 0.537
     - 0.453
     - 0.084
     - 1207.0
   * - xcore.xota.xm3b
     - 88.366
     - 1.155
     - 0.537
     - 0.432
     - 0.105
     - 340.6
   * - xcore.xota.xm4a
     - 328.915
     - 1.187
     - 0.537
     - 0.453
     - 0.084
     - 1207.0
   * - xcore.xota.xm4b
     - 88.366
     - 1.155
     - 0.537
     - 0.432
     - 0.105
     - 340.6
   * - xcore.xota.xm5
     - 99.102
     - 0.849
     - 0.443
     - 0.134
     - 0.309
     - 1428.8
   * - xcore.xota.xm6
     - 99.102
     - 0.849
     - 0.443
     - 0.134
     - 0.309
     - 1428.8
   * - xcore.xota.xm11
     - 1127.530
     - 0.979
     - 1.503
     - 0.284
     - 1.219
     - 5381.6
   * - xcore.xota.xm12
     - 1127.530
     - 0.979
     - 1.503
     - 0.284
     - 1.219
     - 5381.6
   * - xcore.xota.xmc1
     - 0.000
     - 0.000
     - 0.979
     - 0.080
     - 0.899
     - 0.0
   * - xcore.xota.xmc2
     - 0.000
     - 0.000
     - 0.979
     - 0.080
     - 0.899
     - 0.0
   * - xcore.xota.xmc5
     - 0.000
     - 0.000
     - 2.145
     - 0.080
     - 2.065
     - 0.0
   * - xcore.xota.xmc6
     - 0.000
     - 0.000
     - 0.537
     - 0.080
     - 0.457
     - 0.0
   * - xcore.xota.xmc7
     - 0.000
     - 0.000
     - 0.537
     - 0.080
     - 0.457
     - 0.0
   * - xcore.xcmfb.xme3
     - 203.157
     - 1.187
     - 0.529
     - 0.453
     - 0.076
     - 745.3
   * - xcore.xcmfb.xme4
     - 204.403
     - 1.188
     - 0.529
     - 0.454
     - 0.074
     - 748.0
   * - xcore.xcmfb.xme5
     - 203.157
     - 0.857
     - 0.658
     - 0.139
     - 0.518
     - 2764.2
   * - xcore.xcmfb.xme6
     - 204.403
     - 0.857
     - 0.660
     - 0.140
     - 0.520
     - 2774.9
   * - xcore.xcmfb.xmec
     - 0.000
     - 0.000
     - 1.187
     - 0.080
     - 1.107
     - 0.0
   * - xbias.xmb0
     - 10.000
     - 1.155
     - 1.155
     - 0.432
     - 0.723
     - 38.5
   * - xbias.xmb1
     - 20.506
     - 1.155
     - 2.628
     - 0.433
     - 2.195
     - 78.8
   * - xbias.xmb3
     - 10.031
     - 1.155
     - 2.257
     - 0.432
     - 1.825
     - 38.6
   * - xbias.xmb5
     - 10.023
     - 1.155
     - 1.893
     - 0.432
     - 1.461
     - 38.6
   * - xbias.xmb8
     - 10.535
     - 1.276
     - 1.276
     - 0.490
     - 0.786
     - 35.6
   * - xbias.xmi2
     - 0.000
     - 0.000
     - 3.600
     - 0.080
     - 3.520
     - 0.0
   * - xbias.xmk1
     - 0.000
     - 0.000
     - 1.155
     - 0.080
     - 1.075
     - 0.0
   * - xbias.xmk2
     - 0.000
     - 0.000
     - 1.385
     - 0.080
     - 1.306
     - 0.0
