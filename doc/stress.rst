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
linear driver reaches 2.000 V. Of the 196 device states, 2 in normal operation, 22 in power-down, 27 in
PD transition and 22 in settled power-down exceed 3.3 V. One of them has no reason in the circuit's
function and is marked as not listed.

At 105 C, AVDD was 3.60 V and the differential output peaked at 1.991 V in normal operation, where a
linear driver reaches 2.000 V. Of the 196 device states, 2 in normal operation, 22 in power-down, 27 in
PD transition and 22 in settled power-down exceed 3.3 V. One of them has no reason in the circuit's
function and is marked as not listed.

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
     - 0.930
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
     - 2.389
     - 1.957
     - 1.975
     - 2.140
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
     - 2.095
     - 2.095
     - 2.176
     - 2.080
     - 2.079
     - 1.879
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
     - 1.408
     - 2.834
     - 3.536
     - 1.498
     - 2.872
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
     - 2.350
     - 3.536
     - 1.225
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
     - 0.000
     - 0.001
     - 0.000
     - 0.001
     - 0.001
     -
   * - xcore.xota.xm4a
     - PD transition
     - 1.408
     - 2.834
     - 3.536
     - 1.498
     - 2.872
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
     - 2.350
     - 3.536
     - 1.225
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
     - 0.002
     - 0.002
     - 0.000
     - 0.003
     - 0.003
     -
   * - xcore.xota.xm5
     - PD transition
     - 2.070
     - 0.861
     - 2.599
     - 2.053
     - 0.851
     - 2.528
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
     - 2.070
     - 0.487
     - 2.531
     - 2.053
     - 0.434
     - 2.418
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
     - 1.110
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
     - 3.691
     - 3.719
     - 1.194
     - 3.678
     - 3.714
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
     - 1.110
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
     - 3.629
     - 3.665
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
     - 0.947
     - 1.391
     - 1.110
     - 0.939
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
     - 0.947
     - 1.391
     - 1.110
     - 0.939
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
     - 1.147
     - 1.714
     - 2.497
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
     - 1.072
     - 1.959
     - 2.723
     - 1.227
     - 2.009
     - 2.715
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
     - 1.147
     - 1.714
     - 2.497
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
     - 1.310
     - 1.833
     - 2.506
     - 1.653
     - 1.828
     - 2.514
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
     - 3.092
     - 0.904
     - 2.191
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
     - 2.433
     - 2.973
     - 0.930
     - 2.428
     - 3.001
     -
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
     - 3.092
     - 0.904
     - 2.191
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
     - 2.417
     - 3.376
     - 0.930
     - 2.427
     - 3.321
     - not listed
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
     - 1.147
     - 1.147
     - 0.359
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
     - 1.072
     - 3.600
     - 3.602
     - 1.227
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
     - 1.147
     - 1.147
     - 0.359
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
     - 1.310
     - 3.600
     - 3.602
     - 1.653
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
     - 3.601
     - 3.710
     - 0.947
     - 3.600
     - 3.700
     - 0.939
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
     - 3.601
     - 3.710
     - 0.947
     - 3.600
     - 3.700
     - 0.939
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
     - 0.359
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
     - 3.517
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
     - 0.359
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
     - 3.743
     - 3.536
     - 3.600
     - 3.716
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
     - 0.359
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
     - 3.742
     - 3.536
     - 3.600
     - 3.715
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
     - 0.252
     - 1.224
     - 0.904
     - 0.421
     - 1.325
     -
   * - xcore.xcmfb.xme0a
     - power-down
     - 0.000
     - 1.787
     - 1.787
     - 0.000
     - 2.119
     - 2.119
     -
   * - xcore.xcmfb.xme0a
     - PD transition
     - 1.001
     - 1.902
     - 2.008
     - 0.930
     - 2.122
     - 2.125
     -
   * - xcore.xcmfb.xme0a
     - settled power-down
     - 0.000
     - 1.922
     - 1.922
     - 0.000
     - 2.132
     - 2.132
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
     - 1.787
     - 1.787
     - 0.000
     - 2.119
     - 2.119
     -
   * - xcore.xcmfb.xme0b
     - PD transition
     - 1.001
     - 1.902
     - 1.905
     - 0.930
     - 2.122
     - 2.125
     -
   * - xcore.xcmfb.xme0b
     - settled power-down
     - 0.000
     - 1.922
     - 1.922
     - 0.000
     - 2.132
     - 2.132
     -
   * - xcore.xcmfb.xme1
     - normal
     - 0.874
     - 0.316
     - 1.190
     - 0.775
     - 0.266
     - 1.041
     -
   * - xcore.xcmfb.xme1
     - power-down
     - 0.334
     - 1.500
     - 1.834
     - 0.057
     - 1.500
     - 1.557
     -
   * - xcore.xcmfb.xme1
     - PD transition
     - 1.007
     - 2.261
     - 2.988
     - 1.037
     - 2.142
     - 2.720
     -
   * - xcore.xcmfb.xme1
     - settled power-down
     - 0.178
     - 1.500
     - 1.678
     - 0.032
     - 1.500
     - 1.468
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
     - 0.334
     - 0.349
     - 0.683
     - 0.057
     - 0.271
     - 0.328
     -
   * - xcore.xcmfb.xme2
     - PD transition
     - 1.715
     - 1.705
     - 1.383
     - 1.497
     - 1.484
     - 1.231
     -
   * - xcore.xcmfb.xme2
     - settled power-down
     - 0.178
     - 0.177
     - 0.000
     - 0.032
     - 0.649
     - 0.617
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
     - 0.239
     - 0.239
     - 0.000
     - 0.018
     - 0.018
     -
   * - xcore.xcmfb.xme3
     - PD transition
     - 1.408
     - 0.985
     - 0.859
     - 1.498
     - 0.988
     - 0.861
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
     - 1.152
     - 1.152
     - 0.000
     - 1.232
     - 1.232
     - 0.000
     -
   * - xcore.xcmfb.xme4
     - PD transition
     - 3.205
     - 3.179
     - 0.608
     - 2.984
     - 2.946
     - 0.721
     -
   * - xcore.xcmfb.xme4
     - settled power-down
     - 1.677
     - 1.677
     - 0.000
     - 0.851
     - 0.851
     - 0.000
     -
   * - xcore.xcmfb.xmec
     - normal
     - 0.359
     - 1.187
     - 1.187
     - 0.359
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
     - 3.600
     - 1.408
     - 3.600
     - 3.600
     - 1.498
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
     - 0.239
     - 0.000
     - 0.239
     - 0.018
     - 0.000
     - 0.018
     -
   * - xcore.xcmfb.xme5
     - PD transition
     - 0.904
     - 0.899
     - 0.985
     - 0.859
     - 0.903
     - 0.988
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
     - 1.152
     - 1.152
     - 0.001
     - 1.233
     - 1.232
     -
   * - xcore.xcmfb.xme6
     - PD transition
     - 0.920
     - 2.532
     - 3.179
     - 0.870
     - 2.412
     - 2.946
     -
   * - xcore.xcmfb.xme6
     - settled power-down
     - 0.000
     - 1.677
     - 1.677
     - 0.000
     - 0.851
     - 0.851
     -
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
     - 1.224
     - 0.000
     - 1.224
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
     - 3.594
     - 3.605
     - 1.225
     - 3.589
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
     - 0.930
     - 0.000
     - 0.930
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
     - 1.225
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
     - 3.621
     - 3.645
     - 1.225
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
     - 1.943
     - 0.000
     - 1.943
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
     - 3.600
     - 3.600
     - 0.000
     - 3.601
     - 3.601
     - bias mirror between VBP clamped to AVDD and VBNC clamped to AVSS
   * - xbias.xmb7
     - PD transition
     - 1.001
     - 3.606
     - 3.605
     - 0.930
     - 3.606
     - 3.605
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
     - 0.000
     - 0.000
     - 0.000
     - 0.001
     - 0.000
     - 0.001
     -
   * - xbias.xmb8
     - PD transition
     - 1.335
     - 0.000
     - 1.335
     - 1.409
     - 0.000
     - 1.409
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
     - 0.171
     - 3.600
     - 3.601
     - 0.359
     - 3.600
     - 3.602
     - PD inverter, whose gate swings between the rails because PD is an AVDD CMOS level
   * - xbias.xmi1
     - PD transition
     - 3.600
     - 3.601
     - 3.601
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
     - 0.359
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
     - 3.601
     - 3.600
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
     - 0.359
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
     - 1.225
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
     - 0.359
     - 1.455
     - 1.455
     -
   * - xbias.xmk2
     - power-down
     - 3.600
     - 3.600
     - 0.000
     - 3.600
     - 3.600
     - 0.001
     - power-down clamp, switched on by PD or PDB across the whole supply
   * - xbias.xmk2
     - PD transition
     - 3.600
     - 3.605
     - 1.466
     - 3.600
     - 3.605
     - 1.537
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
     - 3.601
     - 3.601
     - 1.001
     - 3.600
     - 3.601
     - 0.930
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
     - 3.601
     - 3.600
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
     - 3.601
     - 3.600
     - 1.831
     - 3.600
     - 3.600
     - 1.943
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
