Device stress
=============

The sg13_hv devices are rated for 3.3 V between gate and source, and the driver runs from up to 3.6 V.
The listing below holds VGS, VGD and VDS of every MOS device to the same 3.3 V, in normal operation, in
power-down and across the PD edges at ff_cold, at -40 C and 105 C. It is typed out by ``python3 -m
gopeli.stress table`` (``make stress``) from the listings that the stress testbench wrote in
build/stress/cold/spec/stress/ff_cold_temp_-40.0 and build/stress/hot/spec/stress/ff_cold_temp_105.0.
Each run is made by ``signoff sim signoff/gopeli_schematic.toml stress --corner ff_cold --at temp=T``,
with T the temperature in C.

The testbench runs the whole driver on the schematic netlists with estimated wire loads, loaded with 10
kOhm across the outputs and 10 pF from each output to AVSS. Its operating point is taken with PD held at
AVDD, which gives the settled power-down that leakage reaches after a long time. A 100 kHz sine of 2
times the full-scale amplitude (0.525 V per side through 50 Ohm) then drives the inputs throughout a
transient that starts with PD low. PD is asserted through 50 Ohm with a 10 ns edge at 30 us and released
at 80 us, and the run ends at 120 us. A time point counts as normal operation while PD is within 10 % of
AVSS and as power-down while PD is within 10 % of AVDD, after the first 5 us of the run and of each
state. The 5 us that follow each PD edge form the state PD transition, in which the bias lines and the
first stage leave their clamps or return to them.

At -40 C, AVDD was 3.60 V and the differential output peaked at 1.988 V in normal operation, where a
linear driver reaches 2.000 V. Of the 208 device states, 2 in normal operation, 25 in power-down, 30 in
PD transition and 25 in settled power-down exceed 3.3 V. Each is a listed exception, with its reason.

At 105 C, AVDD was 3.60 V and the differential output peaked at 1.991 V in normal operation, where a
linear driver reaches 2.000 V. Of the 208 device states, 2 in normal operation, 25 in power-down, 30 in
PD transition and 25 in settled power-down exceed 3.3 V. Each is a listed exception, with its reason.

The table gives the largest magnitude of each voltage over the state, in volts.

.. list-table::
   :header-rows: 1

   * - Device
     - State
     - VGS at -40 C
     - VGD at -40 C
     - VDS at -40 C
     - VGS at 105 C
     - VGD at 105 C
     - VDS at 105 C
     - Exception
   * - xcore.xota.xm0
     - normal
     - 0.972
     - 0.483
     - 1.455
     - 0.904
     - 0.736
     - 1.641
     -
   * - xcore.xota.xm0
     - power-down
     - 0.000
     - 3.601
     - 3.601
     - 0.000
     - 3.601
     - 3.601
     - tail source between AVDD and TAIL, which is clamped to AVSS
   * - xcore.xota.xm0
     - PD transition
     - 1.001
     - 3.604
     - 3.601
     - 0.929
     - 3.604
     - 3.601
     - tail source between AVDD and TAIL, which is clamped to AVSS
   * - xcore.xota.xm0
     - settled power-down
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - tail source between AVDD and TAIL, which is clamped to AVSS
   * - xcore.xota.xm1
     - normal
     - 0.645
     - 0.970
     - 1.613
     - 0.461
     - 0.855
     - 1.314
     -
   * - xcore.xota.xm1
     - power-down
     - 1.959
     - 1.959
     - 0.001
     - 1.957
     - 1.957
     - 0.001
     -
   * - xcore.xota.xm1
     - PD transition
     - 1.959
     - 2.024
     - 2.374
     - 1.957
     - 1.975
     - 2.115
     -
   * - xcore.xota.xm1
     - settled power-down
     - 1.500
     - 1.500
     - 0.000
     - 1.500
     - 1.500
     - 0.000
     -
   * - xcore.xota.xm2
     - normal
     - 0.645
     - 0.970
     - 1.613
     - 0.461
     - 0.855
     - 1.314
     -
   * - xcore.xota.xm2
     - power-down
     - 1.959
     - 1.959
     - 0.001
     - 1.957
     - 1.957
     - 0.001
     -
   * - xcore.xota.xm2
     - PD transition
     - 2.050
     - 2.050
     - 2.157
     - 2.043
     - 2.043
     - 1.847
     -
   * - xcore.xota.xm2
     - settled power-down
     - 1.500
     - 1.500
     - 0.000
     - 1.500
     - 1.500
     - 0.000
     -
   * - xcore.xota.xm3a
     - normal
     - 1.187
     - 0.655
     - 0.541
     - 1.235
     - 0.589
     - 0.660
     -
   * - xcore.xota.xm3a
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm3a
     - PD transition
     - 1.375
     - 2.877
     - 3.536
     - 1.460
     - 2.901
     - 3.516
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm3a
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm3b
     - normal
     - 1.155
     - 0.623
     - 0.541
     - 1.187
     - 0.542
     - 0.660
     -
   * - xcore.xota.xm3b
     - power-down
     - 0.007
     - 0.007
     - 0.000
     - 0.011
     - 0.012
     - 0.000
     -
   * - xcore.xota.xm3b
     - PD transition
     - 1.220
     - 2.347
     - 3.536
     - 1.224
     - 2.308
     - 3.516
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm3b
     - settled power-down
     - 0.007
     - 0.007
     - 0.000
     - 0.011
     - 0.011
     - 0.000
     -
   * - xcore.xota.xm4a
     - normal
     - 1.187
     - 0.655
     - 0.541
     - 1.235
     - 0.589
     - 0.660
     -
   * - xcore.xota.xm4a
     - power-down
     - 0.000
     - 0.001
     - 0.001
     - 0.000
     - 0.001
     - 0.001
     -
   * - xcore.xota.xm4a
     - PD transition
     - 1.375
     - 2.878
     - 3.536
     - 1.460
     - 2.901
     - 3.516
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm4a
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm4b
     - normal
     - 1.155
     - 0.623
     - 0.541
     - 1.187
     - 0.542
     - 0.660
     -
   * - xcore.xota.xm4b
     - power-down
     - 0.007
     - 0.007
     - 0.001
     - 0.011
     - 0.012
     - 0.001
     -
   * - xcore.xota.xm4b
     - PD transition
     - 1.220
     - 2.347
     - 3.536
     - 1.224
     - 2.308
     - 3.516
     - folding sink, whose drain F1 or F2 rises near AVDD for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xm4b
     - settled power-down
     - 0.007
     - 0.007
     - 0.000
     - 0.011
     - 0.011
     - 0.000
     -
   * - xcore.xota.xm5
     - normal
     - 0.853
     - 0.603
     - 0.608
     - 0.809
     - 0.646
     - 0.717
     -
   * - xcore.xota.xm5
     - power-down
     - 0.000
     - 0.001
     - 0.002
     - 0.000
     - 0.002
     - 0.003
     -
   * - xcore.xota.xm5
     - PD transition
     - 2.052
     - 0.778
     - 2.606
     - 2.037
     - 0.827
     - 2.534
     -
   * - xcore.xota.xm5
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm6
     - normal
     - 0.853
     - 0.603
     - 0.608
     - 0.809
     - 0.646
     - 0.717
     -
   * - xcore.xota.xm6
     - power-down
     - 0.000
     - 0.001
     - 0.002
     - 0.000
     - 0.002
     - 0.003
     -
   * - xcore.xota.xm6
     - PD transition
     - 2.052
     - 0.503
     - 2.539
     - 2.037
     - 0.457
     - 2.435
     -
   * - xcore.xota.xm6
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm7
     - normal
     - 1.183
     - 1.111
     - 2.293
     - 1.195
     - 0.908
     - 2.102
     -
   * - xcore.xota.xm7
     - power-down
     - 0.000
     - 3.602
     - 3.602
     - 0.000
     - 3.603
     - 3.603
     - PMOS cascode between T1 clamped to AVDD and X1 clamped to AVSS
   * - xcore.xota.xm7
     - PD transition
     - 1.183
     - 3.694
     - 3.744
     - 1.194
     - 3.678
     - 3.713
     - PMOS cascode between T1 and X1, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xcore.xota.xm7
     - settled power-down
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - PMOS cascode between T1 clamped to AVDD and X1 clamped to AVSS
   * - xcore.xota.xm8
     - normal
     - 1.183
     - 1.111
     - 2.293
     - 1.195
     - 0.908
     - 2.102
     -
   * - xcore.xota.xm8
     - power-down
     - 0.000
     - 3.601
     - 3.601
     - 0.000
     - 3.602
     - 3.602
     - PMOS cascode between T2 clamped to AVDD and X2 clamped to AVSS
   * - xcore.xota.xm8
     - PD transition
     - 1.183
     - 3.633
     - 3.690
     - 1.195
     - 3.629
     - 3.672
     - PMOS cascode between T2 and X2, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xcore.xota.xm8
     - settled power-down
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - PMOS cascode between T2 clamped to AVDD and X2 clamped to AVSS
   * - xcore.xota.xm9
     - normal
     - 1.343
     - 0.819
     - 0.524
     - 1.391
     - 0.703
     - 0.689
     -
   * - xcore.xota.xm9
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm9
     - PD transition
     - 1.343
     - 1.122
     - 0.955
     - 1.391
     - 1.111
     - 0.940
     -
   * - xcore.xota.xm9
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm10
     - normal
     - 1.343
     - 0.819
     - 0.524
     - 1.391
     - 0.703
     - 0.689
     -
   * - xcore.xota.xm10
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm10
     - PD transition
     - 1.343
     - 1.122
     - 0.955
     - 1.391
     - 1.111
     - 0.940
     -
   * - xcore.xota.xm10
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xota.xm11
     - normal
     - 1.146
     - 1.715
     - 2.498
     - 1.374
     - 1.687
     - 2.496
     -
   * - xcore.xota.xm11
     - power-down
     - 0.002
     - 1.833
     - 1.833
     - 0.003
     - 1.828
     - 1.828
     -
   * - xcore.xota.xm11
     - PD transition
     - 1.075
     - 1.928
     - 2.704
     - 1.238
     - 1.927
     - 2.670
     -
   * - xcore.xota.xm11
     - settled power-down
     - 0.000
     - 1.500
     - 1.500
     - 0.000
     - 1.500
     - 1.500
     -
   * - xcore.xota.xm12
     - normal
     - 1.146
     - 1.715
     - 2.498
     - 1.374
     - 1.687
     - 2.496
     -
   * - xcore.xota.xm12
     - power-down
     - 0.001
     - 1.833
     - 1.833
     - 0.002
     - 1.828
     - 1.828
     -
   * - xcore.xota.xm12
     - PD transition
     - 1.355
     - 1.833
     - 2.505
     - 1.685
     - 1.828
     - 2.531
     -
   * - xcore.xota.xm12
     - settled power-down
     - 0.000
     - 1.500
     - 1.500
     - 0.000
     - 1.500
     - 1.500
     -
   * - xcore.xota.xm13
     - normal
     - 0.972
     - 2.119
     - 3.091
     - 0.904
     - 2.190
     - 3.095
     -
   * - xcore.xota.xm13
     - power-down
     - 0.000
     - 2.433
     - 2.433
     - 0.000
     - 2.428
     - 2.428
     -
   * - xcore.xota.xm13
     - PD transition
     - 1.001
     - 2.437
     - 2.986
     - 0.929
     - 2.428
     - 3.030
     - output source, whose drain OUTP or OUTN dips toward AVSS for about 20 ns while the first stage starts after PD is released
   * - xcore.xota.xm13
     - settled power-down
     - 0.000
     - 2.100
     - 2.100
     - 0.000
     - 2.100
     - 2.100
     -
   * - xcore.xota.xm14
     - normal
     - 0.972
     - 2.119
     - 3.091
     - 0.904
     - 2.190
     - 3.095
     -
   * - xcore.xota.xm14
     - power-down
     - 0.000
     - 2.433
     - 2.433
     - 0.000
     - 2.428
     - 2.428
     -
   * - xcore.xota.xm14
     - PD transition
     - 1.001
     - 2.434
     - 3.398
     - 0.929
     - 2.443
     - 3.336
     - output source, whose drain OUTP or OUTN dips toward AVSS for about 20 ns while the first stage starts after PD is released
   * - xcore.xota.xm14
     - settled power-down
     - 0.000
     - 2.100
     - 2.100
     - 0.000
     - 2.100
     - 2.100
     -
   * - xcore.xota.xmc1
     - normal
     - 0.359
     - 1.146
     - 1.146
     - 0.228
     - 1.374
     - 1.374
     -
   * - xcore.xota.xmc1
     - power-down
     - 3.600
     - 3.601
     - 0.002
     - 3.600
     - 3.602
     - 0.003
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc1
     - PD transition
     - 3.600
     - 3.601
     - 1.075
     - 3.600
     - 3.602
     - 1.238
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc1
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc2
     - normal
     - 0.359
     - 1.146
     - 1.146
     - 0.228
     - 1.374
     - 1.374
     -
   * - xcore.xota.xmc2
     - power-down
     - 3.600
     - 3.601
     - 0.001
     - 3.600
     - 3.602
     - 0.002
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc2
     - PD transition
     - 3.600
     - 3.601
     - 1.355
     - 3.600
     - 3.602
     - 1.685
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc2
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc3
     - normal
     - 0.003
     - 0.527
     - 0.524
     - 0.004
     - 0.692
     - 0.689
     -
   * - xcore.xota.xmc3
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - 3.602
     - 3.602
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc3
     - PD transition
     - 3.600
     - 3.710
     - 0.955
     - 3.600
     - 3.700
     - 0.940
     - power-down clamp on T1 or T2, which overshoot AVDD by about 0.1 V as PD is asserted
   * - xcore.xota.xmc3
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc4
     - normal
     - 0.003
     - 0.527
     - 0.524
     - 0.004
     - 0.692
     - 0.689
     -
   * - xcore.xota.xmc4
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - 3.602
     - 3.602
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc4
     - PD transition
     - 3.600
     - 3.710
     - 0.955
     - 3.600
     - 3.700
     - 0.940
     - power-down clamp on T1 or T2, which overshoot AVDD by about 0.1 V as PD is asserted
   * - xcore.xota.xmc4
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc5
     - normal
     - 0.359
     - 2.145
     - 2.145
     - 0.228
     - 1.960
     - 1.960
     -
   * - xcore.xota.xmc5
     - power-down
     - 3.600
     - 3.601
     - 0.001
     - 3.600
     - 3.601
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc5
     - PD transition
     - 3.600
     - 3.601
     - 3.536
     - 3.600
     - 3.601
     - 3.516
     - power-down clamp on TAIL, which rises near AVDD with F1 and F2 for under 0.5 us after PD is released, until VCMC recovers
   * - xcore.xota.xmc5
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc6
     - normal
     - 0.359
     - 0.541
     - 0.541
     - 0.228
     - 0.660
     - 0.660
     -
   * - xcore.xota.xmc6
     - power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc6
     - PD transition
     - 3.600
     - 3.734
     - 3.536
     - 3.600
     - 3.712
     - 3.516
     - power-down clamp on F1 or F2, which rise near AVDD for under 0.5 us after PD is released and fall about 0.1 V below AVSS as PD is asserted
   * - xcore.xota.xmc6
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc7
     - normal
     - 0.359
     - 0.541
     - 0.541
     - 0.228
     - 0.660
     - 0.660
     -
   * - xcore.xota.xmc7
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - 3.600
     - 3.600
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xota.xmc7
     - PD transition
     - 3.600
     - 3.733
     - 3.536
     - 3.600
     - 3.711
     - 3.516
     - power-down clamp on F1 or F2, which rise near AVDD for under 0.5 us after PD is released and fall about 0.1 V below AVSS as PD is asserted
   * - xcore.xota.xmc7
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xme0a
     - normal
     - 0.972
     - 0.251
     - 1.223
     - 0.904
     - 0.421
     - 1.325
     -
   * - xcore.xcmfb.xme0a
     - power-down
     - 0.000
     - 1.791
     - 1.791
     - 0.000
     - 2.123
     - 2.123
     -
   * - xcore.xcmfb.xme0a
     - PD transition
     - 1.001
     - 1.911
     - 2.042
     - 0.929
     - 2.126
     - 2.129
     -
   * - xcore.xcmfb.xme0a
     - settled power-down
     - 0.000
     - 1.941
     - 1.941
     - 0.000
     - 2.136
     - 2.136
     -
   * - xcore.xcmfb.xme0b
     - normal
     - 0.972
     - 0.253
     - 1.225
     - 0.904
     - 0.421
     - 1.325
     -
   * - xcore.xcmfb.xme0b
     - power-down
     - 0.000
     - 1.791
     - 1.791
     - 0.000
     - 2.123
     - 2.123
     -
   * - xcore.xcmfb.xme0b
     - PD transition
     - 1.001
     - 1.912
     - 1.916
     - 0.929
     - 2.126
     - 2.129
     -
   * - xcore.xcmfb.xme0b
     - settled power-down
     - 0.000
     - 1.941
     - 1.941
     - 0.000
     - 2.136
     - 2.136
     -
   * - xcore.xcmfb.xme1
     - normal
     - 0.874
     - 0.317
     - 1.191
     - 0.775
     - 0.267
     - 1.041
     -
   * - xcore.xcmfb.xme1
     - power-down
     - 0.329
     - 1.500
     - 1.829
     - 0.054
     - 1.500
     - 1.554
     -
   * - xcore.xcmfb.xme1
     - PD transition
     - 0.989
     - 2.284
     - 3.012
     - 1.008
     - 2.219
     - 2.791
     -
   * - xcore.xcmfb.xme1
     - settled power-down
     - 0.159
     - 1.500
     - 1.659
     - 0.036
     - 1.500
     - 1.464
     -
   * - xcore.xcmfb.xme2
     - normal
     - 0.875
     - 0.312
     - 1.186
     - 0.775
     - 0.265
     - 1.040
     -
   * - xcore.xcmfb.xme2
     - power-down
     - 0.329
     - 1.500
     - 1.829
     - 0.054
     - 1.500
     - 1.554
     -
   * - xcore.xcmfb.xme2
     - PD transition
     - 1.449
     - 1.502
     - 2.117
     - 1.257
     - 1.503
     - 1.920
     -
   * - xcore.xcmfb.xme2
     - settled power-down
     - 0.159
     - 1.500
     - 1.659
     - 0.036
     - 1.500
     - 1.464
     -
   * - xcore.xcmfb.xme3
     - normal
     - 1.187
     - 0.658
     - 0.529
     - 1.235
     - 0.591
     - 0.644
     -
   * - xcore.xcmfb.xme3
     - power-down
     - 0.000
     - 0.001
     - 0.001
     - 0.000
     - 0.001
     - 0.001
     -
   * - xcore.xcmfb.xme3
     - PD transition
     - 1.375
     - 1.019
     - 0.721
     - 1.460
     - 1.027
     - 0.787
     -
   * - xcore.xcmfb.xme3
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xcmfb.xme4
     - normal
     - 1.189
     - 0.660
     - 0.529
     - 1.235
     - 0.592
     - 0.644
     -
   * - xcore.xcmfb.xme4
     - power-down
     - 0.000
     - 0.000
     - 0.001
     - 0.000
     - 0.001
     - 0.001
     -
   * - xcore.xcmfb.xme4
     - PD transition
     - 2.929
     - 2.889
     - 1.805
     - 2.726
     - 2.656
     - 1.207
     -
   * - xcore.xcmfb.xme4
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xcmfb.xmec
     - normal
     - 0.359
     - 1.187
     - 1.187
     - 0.228
     - 1.235
     - 1.235
     -
   * - xcore.xcmfb.xmec
     - power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmec
     - PD transition
     - 3.600
     - 3.601
     - 1.375
     - 3.600
     - 3.601
     - 1.460
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmec
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xme5
     - normal
     - 0.857
     - 0.199
     - 0.658
     - 0.811
     - 0.220
     - 0.591
     -
   * - xcore.xcmfb.xme5
     - power-down
     - 0.000
     - 0.000
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     -
   * - xcore.xcmfb.xme5
     - PD transition
     - 0.898
     - 0.900
     - 1.019
     - 0.872
     - 0.902
     - 1.027
     -
   * - xcore.xcmfb.xme5
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xcmfb.xme6
     - normal
     - 0.857
     - 0.197
     - 0.660
     - 0.812
     - 0.220
     - 0.592
     -
   * - xcore.xcmfb.xme6
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.001
     - 0.000
     - 0.001
     -
   * - xcore.xcmfb.xme6
     - PD transition
     - 1.589
     - 2.194
     - 2.889
     - 1.047
     - 2.053
     - 2.656
     -
   * - xcore.xcmfb.xme6
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xcore.xcmfb.xmed
     - normal
     - 0.359
     - 1.189
     - 1.189
     - 0.228
     - 1.235
     - 1.235
     -
   * - xcore.xcmfb.xmed
     - power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmed
     - PD transition
     - 3.600
     - 3.600
     - 2.929
     - 3.600
     - 3.601
     - 2.726
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmed
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmea
     - normal
     - 0.359
     - 0.529
     - 0.529
     - 0.228
     - 0.644
     - 0.644
     -
   * - xcore.xcmfb.xmea
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - 3.600
     - 3.600
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmea
     - PD transition
     - 3.600
     - 3.674
     - 0.721
     - 3.600
     - 3.666
     - 0.787
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmea
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmeb
     - normal
     - 0.359
     - 0.529
     - 0.529
     - 0.228
     - 0.643
     - 0.644
     -
   * - xcore.xcmfb.xmeb
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - 3.600
     - 3.600
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmeb
     - PD transition
     - 3.600
     - 3.772
     - 1.805
     - 3.600
     - 3.748
     - 1.207
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xcore.xcmfb.xmeb
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmb0
     - normal
     - 1.155
     - 0.000
     - 1.155
     - 1.187
     - 0.000
     - 1.187
     -
   * - xbias.xmb0
     - power-down
     - 0.017
     - 0.000
     - 0.017
     - 0.021
     - 0.000
     - 0.021
     -
   * - xbias.xmb0
     - PD transition
     - 1.218
     - 0.000
     - 1.218
     - 1.223
     - 0.000
     - 1.223
     -
   * - xbias.xmb0
     - settled power-down
     - 0.017
     - 0.000
     - 0.017
     - 0.021
     - 0.000
     - 0.021
     -
   * - xbias.xmb1
     - normal
     - 1.155
     - 1.473
     - 2.628
     - 1.187
     - 1.509
     - 2.696
     -
   * - xbias.xmb1
     - power-down
     - 0.007
     - 3.594
     - 3.600
     - 0.011
     - 3.589
     - 3.600
     - bias mirror between VBP clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb1
     - PD transition
     - 1.220
     - 3.595
     - 3.605
     - 1.224
     - 3.590
     - 3.604
     - bias mirror between VBP clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb1
     - settled power-down
     - 0.007
     - 3.593
     - 3.600
     - 0.011
     - 3.589
     - 3.600
     - bias mirror between VBP clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb2
     - normal
     - 0.972
     - 0.000
     - 0.972
     - 0.904
     - 0.000
     - 0.904
     -
   * - xbias.xmb2
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb2
     - PD transition
     - 1.001
     - 0.000
     - 1.001
     - 0.929
     - 0.000
     - 0.929
     -
   * - xbias.xmb2
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb3
     - normal
     - 1.155
     - 1.102
     - 2.257
     - 1.187
     - 1.022
     - 2.209
     -
   * - xbias.xmb3
     - power-down
     - 0.007
     - 3.594
     - 3.600
     - 0.011
     - 3.589
     - 3.600
     - bias mirror between VBPS clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb3
     - PD transition
     - 1.220
     - 3.594
     - 3.605
     - 1.224
     - 3.589
     - 3.604
     - bias mirror between VBPS clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb3
     - settled power-down
     - 0.007
     - 3.593
     - 3.600
     - 0.011
     - 3.589
     - 3.600
     - bias mirror between VBPS clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb4
     - normal
     - 1.343
     - 0.000
     - 1.343
     - 1.391
     - 0.000
     - 1.391
     -
   * - xbias.xmb4
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb4
     - PD transition
     - 1.343
     - 0.000
     - 1.343
     - 1.391
     - 0.000
     - 1.391
     -
   * - xbias.xmb4
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb5
     - normal
     - 1.155
     - 0.738
     - 1.893
     - 1.187
     - 0.530
     - 1.717
     -
   * - xbias.xmb5
     - power-down
     - 0.007
     - 3.594
     - 3.600
     - 0.011
     - 3.589
     - 3.600
     - bias mirror between VBPC clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb5
     - PD transition
     - 1.220
     - 3.624
     - 3.648
     - 1.224
     - 3.616
     - 3.639
     - bias mirror on VBPC and VBN, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xbias.xmb5
     - settled power-down
     - 0.007
     - 3.593
     - 3.600
     - 0.011
     - 3.589
     - 3.600
     - bias mirror between VBPC clamped to AVDD and VBN clamped to AVSS
   * - xbias.xmb6
     - normal
     - 1.707
     - 0.000
     - 1.707
     - 1.883
     - 0.000
     - 1.883
     -
   * - xbias.xmb6
     - power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb6
     - PD transition
     - 1.831
     - 0.000
     - 1.831
     - 1.941
     - 0.000
     - 1.941
     -
   * - xbias.xmb6
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmb7
     - normal
     - 0.972
     - 1.242
     - 2.215
     - 0.904
     - 1.241
     - 2.145
     -
   * - xbias.xmb7
     - power-down
     - 0.000
     - 3.601
     - 3.601
     - 0.000
     - 3.601
     - 3.601
     - bias mirror between VBP clamped to AVDD and VBNC clamped to AVSS
   * - xbias.xmb7
     - PD transition
     - 1.001
     - 3.606
     - 3.608
     - 0.929
     - 3.607
     - 3.608
     - bias mirror on VBP and VBNC, line clamped to a rail in power-down, which crosses the supply for under 1 us after PD is released
   * - xbias.xmb7
     - settled power-down
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - bias mirror between VBP clamped to AVDD and VBNC clamped to AVSS
   * - xbias.xmb8
     - normal
     - 1.276
     - 0.000
     - 1.276
     - 1.344
     - 0.000
     - 1.344
     -
   * - xbias.xmb8
     - power-down
     - 0.001
     - 0.000
     - 0.001
     - 0.001
     - 0.000
     - 0.001
     -
   * - xbias.xmb8
     - PD transition
     - 1.360
     - 0.000
     - 1.360
     - 1.414
     - 0.000
     - 1.414
     -
   * - xbias.xmb8
     - settled power-down
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - xbias.xmi1
     - normal
     - 3.600
     - 3.600
     - 0.003
     - 3.600
     - 3.600
     - 0.004
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi1
     - power-down
     - 0.359
     - 3.600
     - 3.601
     - 0.359
     - 3.600
     - 3.602
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi1
     - PD transition
     - 3.600
     - 3.600
     - 3.600
     - 3.600
     - 3.600
     - 3.600
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi1
     - settled power-down
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - normal
     - 0.359
     - 3.600
     - 3.603
     - 0.228
     - 3.600
     - 3.604
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - 3.600
     - 3.600
     - 0.002
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - PD transition
     - 3.600
     - 3.600
     - 3.603
     - 3.600
     - 3.600
     - 3.600
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi2
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmk1
     - normal
     - 0.359
     - 1.155
     - 1.155
     - 0.228
     - 1.187
     - 1.187
     -
   * - xbias.xmk1
     - power-down
     - 3.600
     - 3.593
     - 0.007
     - 3.600
     - 3.589
     - 0.011
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk1
     - PD transition
     - 3.600
     - 3.593
     - 1.220
     - 3.600
     - 3.589
     - 1.224
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk1
     - settled power-down
     - 3.600
     - 3.593
     - 0.007
     - 3.600
     - 3.589
     - 0.011
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk2
     - normal
     - 0.359
     - 1.386
     - 1.386
     - 0.228
     - 1.455
     - 1.455
     -
   * - xbias.xmk2
     - power-down
     - 3.600
     - 3.600
     - 0.001
     - 3.600
     - 3.600
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk2
     - PD transition
     - 3.600
     - 3.608
     - 1.499
     - 3.600
     - 3.608
     - 1.544
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk2
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk3
     - normal
     - 0.003
     - 0.975
     - 0.972
     - 0.004
     - 0.908
     - 0.904
     -
   * - xbias.xmk3
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - 3.602
     - 3.602
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk3
     - PD transition
     - 3.600
     - 3.601
     - 1.001
     - 3.600
     - 3.601
     - 0.929
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk3
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk4
     - normal
     - 0.003
     - 1.346
     - 1.343
     - 0.004
     - 1.395
     - 1.391
     -
   * - xbias.xmk4
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - 3.602
     - 3.602
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk4
     - PD transition
     - 3.600
     - 3.601
     - 1.343
     - 3.600
     - 3.600
     - 1.391
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk4
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk5
     - normal
     - 0.003
     - 1.710
     - 1.707
     - 0.004
     - 1.886
     - 1.883
     -
   * - xbias.xmk5
     - power-down
     - 3.601
     - 3.601
     - 0.000
     - 3.602
     - 3.602
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk5
     - PD transition
     - 3.600
     - 3.600
     - 1.831
     - 3.600
     - 3.600
     - 1.941
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk5
     - settled power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.000
     - power-down clamp, switched on by PD or PDB across the whole supply
