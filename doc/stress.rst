Device stress
=============

The sg13_hv devices are rated for 3.3 V between gate and source, and the driver runs from up to 3.6 V.
The listing below holds VGS, VGD and VDS of every MOS device to the same 3.3 V, in normal operation, in
power-down and across the PD edges at ff_cold. It is typed out by ``python3 -m gopeli.stress table``
(``make stress``) from the listing that the stress testbench wrote in build/stress/spec/stress/ff_cold.

The testbench runs the whole driver on the schematic netlists with estimated wire loads, loaded with 10
kOhm across the outputs and 10 pF from each output to AVSS. A 100 kHz sine of 2 times the full-scale
amplitude (0.525 V per side through 50 Ohm) drives the inputs throughout. PD is asserted through 50 Ohm
with a 10 ns edge at 30 us and released at 80 us, and the run ends at 120 us. A time point counts as
normal operation while PD is within 10 % of AVSS and as power-down while PD is within 10 % of AVDD, after
the first 5 us of the run and of each state. The 5 us that follow each PD edge form the third state, PD
transition, in which the bias lines and the first stage leave their clamps or return to them.

AVDD was 3.60 V. The differential output peaked at 1.988 V in normal operation, where a linear driver
reaches 2.000 V. Of the 132 device states, 2 in normal operation, 18 in power-down and 22 in PD
transition exceed 3.3 V. Each is a listed exception, with its reason. The table gives the largest
magnitude of each voltage over the state, in volts.

.. list-table::
   :header-rows: 1

   * - Device
     - State
     - VGS
     - VGD
     - VDS
     - Exception
   * - xcore.xota.xm0
     - normal
     - 0.974
     - 0.480
     - 1.454
     -
   * - xcore.xota.xm0
     - power-down
     - 0.000
     - 1.878
     - 1.878
     -
   * - xcore.xota.xm0
     - PD transition
     - 0.993
     - 1.849
     - 2.010
     -
   * - xcore.xota.xm1
     - normal
     - 0.645
     - 0.867
     - 1.511
     -
   * - xcore.xota.xm1
     - power-down
     - 0.688
     - 1.625
     - 2.012
     -
   * - xcore.xota.xm1
     - PD transition
     - 1.848
     - 1.850
     - 2.261
     -
   * - xcore.xota.xm2
     - normal
     - 0.645
     - 0.867
     - 1.511
     -
   * - xcore.xota.xm2
     - power-down
     - 0.688
     - 0.688
     - 0.303
     -
   * - xcore.xota.xm2
     - PD transition
     - 2.173
     - 2.173
     - 2.200
     -
   * - xcore.xota.xm3a
     - normal
     - 1.311
     - 0.674
     - 0.652
     -
   * - xcore.xota.xm3a
     - power-down
     - 0.000
     - 2.023
     - 2.023
     -
   * - xcore.xota.xm3a
     - PD transition
     - 1.608
     - 3.522
     - 3.555
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm3b
     - normal
     - 1.327
     - 0.691
     - 0.652
     -
   * - xcore.xota.xm3b
     - power-down
     - 0.007
     - 2.016
     - 2.023
     -
   * - xcore.xota.xm3b
     - PD transition
     - 1.384
     - 2.219
     - 3.555
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm4a
     - normal
     - 1.311
     - 0.674
     - 0.652
     -
   * - xcore.xota.xm4a
     - power-down
     - 0.000
     - 2.026
     - 2.026
     -
   * - xcore.xota.xm4a
     - PD transition
     - 1.608
     - 3.522
     - 3.555
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm4b
     - normal
     - 1.327
     - 0.691
     - 0.652
     -
   * - xcore.xota.xm4b
     - power-down
     - 0.007
     - 2.019
     - 2.026
     -
   * - xcore.xota.xm4b
     - PD transition
     - 1.384
     - 2.219
     - 3.555
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm5
     - normal
     - 0.972
     - 0.690
     - 0.946
     -
   * - xcore.xota.xm5
     - power-down
     - 2.023
     - 0.001
     - 2.023
     -
   * - xcore.xota.xm5
     - PD transition
     - 1.918
     - 1.056
     - 2.488
     -
   * - xcore.xota.xm6
     - normal
     - 0.972
     - 0.690
     - 0.946
     -
   * - xcore.xota.xm6
     - power-down
     - 2.026
     - 0.002
     - 2.026
     -
   * - xcore.xota.xm6
     - PD transition
     - 1.918
     - 0.843
     - 2.368
     -
   * - xcore.xota.xm7
     - normal
     - 1.183
     - 0.975
     - 2.158
     -
   * - xcore.xota.xm7
     - power-down
     - 0.000
     - 3.602
     - 3.602
     - PMOS cascode between T1 clamped to AVDD and X1 clamped to AVSS
   * - xcore.xota.xm7
     - PD transition
     - 1.183
     - 3.679
     - 3.731
     - PMOS cascode between T1 and X1, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xcore.xota.xm8
     - normal
     - 1.183
     - 0.975
     - 2.158
     -
   * - xcore.xota.xm8
     - power-down
     - 0.000
     - 3.601
     - 3.601
     - PMOS cascode between T2 clamped to AVDD and X2 clamped to AVSS
   * - xcore.xota.xm8
     - PD transition
     - 1.183
     - 3.632
     - 3.692
     - PMOS cascode between T2 and X2, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xcore.xota.xm9
     - normal
     - 1.343
     - 0.819
     - 0.524
     -
   * - xcore.xota.xm9
     - power-down
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm9
     - PD transition
     - 1.343
     - 1.122
     - 1.166
     -
   * - xcore.xota.xm10
     - normal
     - 1.343
     - 0.819
     - 0.524
     -
   * - xcore.xota.xm10
     - power-down
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm10
     - PD transition
     - 1.343
     - 1.122
     - 1.166
     -
   * - xcore.xota.xm11
     - normal
     - 1.594
     - 1.582
     - 2.501
     -
   * - xcore.xota.xm11
     - power-down
     - 0.002
     - 1.833
     - 1.833
     -
   * - xcore.xota.xm11
     - PD transition
     - 1.370
     - 1.933
     - 2.834
     -
   * - xcore.xota.xm12
     - normal
     - 1.594
     - 1.582
     - 2.501
     -
   * - xcore.xota.xm12
     - power-down
     - 0.001
     - 1.833
     - 1.833
     -
   * - xcore.xota.xm12
     - PD transition
     - 1.746
     - 1.833
     - 2.591
     -
   * - xcore.xota.xm13
     - normal
     - 0.974
     - 2.114
     - 3.088
     -
   * - xcore.xota.xm13
     - power-down
     - 0.000
     - 2.433
     - 2.433
     -
   * - xcore.xota.xm13
     - PD transition
     - 0.993
     - 2.433
     - 2.893
     -
   * - xcore.xota.xm14
     - normal
     - 0.974
     - 2.114
     - 3.088
     -
   * - xcore.xota.xm14
     - power-down
     - 0.000
     - 2.433
     - 2.433
     -
   * - xcore.xota.xm14
     - PD transition
     - 0.993
     - 2.339
     - 3.241
     -
   * - xcore.xota.xmc1
     - normal
     - 0.360
     - 1.594
     - 1.594
     -
   * - xcore.xota.xmc1
     - power-down
     - 3.600
     - 3.601
     - 0.002
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc1
     - PD transition
     - 3.600
     - 3.601
     - 1.370
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc2
     - normal
     - 0.360
     - 1.594
     - 1.594
     -
   * - xcore.xota.xmc2
     - power-down
     - 3.600
     - 3.601
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc2
     - PD transition
     - 3.600
     - 3.601
     - 1.746
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc3
     - normal
     - 0.003
     - 0.527
     - 0.524
     -
   * - xcore.xota.xmc3
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc3
     - PD transition
     - 3.601
     - 3.710
     - 1.166
     - power-down clamp on T1 or T2, which overshoot AVDD by about 0.1 V as PD is asserted
   * - xcore.xota.xmc4
     - normal
     - 0.003
     - 0.527
     - 0.524
     -
   * - xcore.xota.xmc4
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc4
     - PD transition
     - 3.601
     - 3.710
     - 1.166
     - power-down clamp on T1 or T2, which overshoot AVDD by about 0.1 V as PD is asserted
   * - xcore.xcmfb.xme0a
     - normal
     - 0.974
     - 0.246
     - 1.220
     -
   * - xcore.xcmfb.xme0a
     - power-down
     - 0.000
     - 1.779
     - 1.779
     -
   * - xcore.xcmfb.xme0a
     - PD transition
     - 0.993
     - 1.833
     - 1.866
     -
   * - xcore.xcmfb.xme0b
     - normal
     - 0.974
     - 0.250
     - 1.223
     -
   * - xcore.xcmfb.xme0b
     - power-down
     - 0.000
     - 1.779
     - 1.779
     -
   * - xcore.xcmfb.xme0b
     - PD transition
     - 0.993
     - 1.833
     - 1.836
     -
   * - xcore.xcmfb.xme1
     - normal
     - 0.874
     - 0.197
     - 1.071
     -
   * - xcore.xcmfb.xme1
     - power-down
     - 0.359
     - 1.500
     - 1.859
     -
   * - xcore.xcmfb.xme1
     - PD transition
     - 1.055
     - 2.659
     - 2.818
     -
   * - xcore.xcmfb.xme2
     - normal
     - 0.877
     - 0.183
     - 1.059
     -
   * - xcore.xcmfb.xme2
     - power-down
     - 0.359
     - 1.125
     - 1.445
     -
   * - xcore.xcmfb.xme2
     - PD transition
     - 0.985
     - 1.125
     - 1.719
     -
   * - xcore.xcmfb.xme3
     - normal
     - 1.311
     - 0.000
     - 1.311
     -
   * - xcore.xcmfb.xme3
     - power-down
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xcmfb.xme3
     - PD transition
     - 1.608
     - 0.000
     - 1.608
     -
   * - xcore.xcmfb.xme4
     - normal
     - 1.318
     - 0.000
     - 1.318
     -
   * - xcore.xcmfb.xme4
     - power-down
     - 0.436
     - 0.000
     - 0.436
     -
   * - xcore.xcmfb.xme4
     - PD transition
     - 1.607
     - 0.000
     - 1.607
     -
   * - xcore.xcmfb.xmec
     - normal
     - 0.360
     - 1.311
     - 1.311
     -
   * - xcore.xcmfb.xmec
     - power-down
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmec
     - PD transition
     - 3.600
     - 3.600
     - 1.608
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmb0
     - normal
     - 1.327
     - 0.000
     - 1.327
     -
   * - xbias.xmb0
     - power-down
     - 0.017
     - 0.000
     - 0.017
     -
   * - xbias.xmb0
     - PD transition
     - 1.382
     - 0.000
     - 1.382
     -
   * - xbias.xmb1
     - normal
     - 1.327
     - 1.299
     - 2.626
     -
   * - xbias.xmb1
     - power-down
     - 0.007
     - 3.594
     - 3.600
     - bias mirror between VBP clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb1
     - PD transition
     - 1.384
     - 3.595
     - 3.604
     - bias mirror between VBP clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb2
     - normal
     - 0.974
     - 0.000
     - 0.974
     -
   * - xbias.xmb2
     - power-down
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb2
     - PD transition
     - 0.993
     - 0.000
     - 0.993
     -
   * - xbias.xmb3
     - normal
     - 1.327
     - 0.930
     - 2.257
     -
   * - xbias.xmb3
     - power-down
     - 0.007
     - 3.594
     - 3.600
     - bias mirror between VBPS clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb3
     - PD transition
     - 1.384
     - 3.594
     - 3.605
     - bias mirror between VBPS clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb4
     - normal
     - 1.343
     - 0.000
     - 1.343
     -
   * - xbias.xmb4
     - power-down
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb4
     - PD transition
     - 1.343
     - 0.000
     - 1.343
     -
   * - xbias.xmb5
     - normal
     - 1.327
     - 0.566
     - 1.893
     -
   * - xbias.xmb5
     - power-down
     - 0.007
     - 3.594
     - 3.600
     - bias mirror between VBPC clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb5
     - PD transition
     - 1.384
     - 3.622
     - 3.647
     - bias mirror on VBPC and VBN, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xbias.xmb6
     - normal
     - 1.707
     - 0.000
     - 1.707
     -
   * - xbias.xmb6
     - power-down
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb6
     - PD transition
     - 1.779
     - 0.000
     - 1.779
     -
   * - xbias.xmb7
     - normal
     - 0.974
     - 1.019
     - 1.992
     -
   * - xbias.xmb7
     - power-down
     - 0.000
     - 3.601
     - 3.601
     - bias mirror between VBP clamped to AVDD and VBNC clamped to AVSS
   * - xbias.xmb7
     - PD transition
     - 0.993
     - 3.611
     - 3.854
     - bias mirror on VBP and VBNC, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xbias.xmb8
     - normal
     - 1.609
     - 0.000
     - 1.609
     -
   * - xbias.xmb8
     - power-down
     - 0.001
     - 0.000
     - 0.001
     -
   * - xbias.xmb8
     - PD transition
     - 1.654
     - 0.000
     - 1.654
     -
   * - xbias.xmi1
     - normal
     - 3.600
     - 3.600
     - 0.003
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi1
     - power-down
     - 0.359
     - 3.600
     - 3.601
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi1
     - PD transition
     - 3.600
     - 3.601
     - 3.601
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - normal
     - 0.360
     - 3.600
     - 3.603
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - PD transition
     - 3.600
     - 3.601
     - 3.602
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmk1
     - normal
     - 0.360
     - 1.327
     - 1.327
     -
   * - xbias.xmk1
     - power-down
     - 3.600
     - 3.593
     - 0.007
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk1
     - PD transition
     - 3.600
     - 3.598
     - 1.384
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk2
     - normal
     - 0.360
     - 1.608
     - 1.609
     -
   * - xbias.xmk2
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk2
     - PD transition
     - 3.600
     - 3.601
     - 1.654
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk3
     - normal
     - 0.003
     - 0.976
     - 0.974
     -
   * - xbias.xmk3
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk3
     - PD transition
     - 3.601
     - 3.602
     - 0.993
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk4
     - normal
     - 0.003
     - 1.345
     - 1.343
     -
   * - xbias.xmk4
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk4
     - PD transition
     - 3.601
     - 3.601
     - 1.343
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk5
     - normal
     - 0.003
     - 1.709
     - 1.707
     -
   * - xbias.xmk5
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk5
     - PD transition
     - 3.601
     - 3.600
     - 1.779
     - power-down clamp, switched on by PD or PDB across the whole supply
