.. typed out by python3 -m gopeli.datasheet from gopeli build/signoff/gopeli/spec/values.csv, gopeli_schematic build/signoff/gopeli_schematic/spec/values.csv, gopeli_core build/signoff/gopeli_core/spec/values.csv

================================ =============================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
Parameter                        Conditions                                      tt     ss_cold ss_hot ff_cold Min    Typ    Max    Unit    Source
================================ =============================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
Differential gain                100 kHz, 2 Vppd                                 1.9999 1.9999  1.9998 1.9999  1.9998 1.9999 1.9999 V/V     extracted
Output common-mode error         against VOCM                                    1.83   1.93    2.48   1.55    1.55   1.83   2.48   mV      extracted
Output common-mode error         VOCM 1.35 to 1.65 V, Vicm 1.0 to 1.8 V          2.72   3.53    4.29   2.19    0.89   1.92   4.29   mV      extracted
Output common-mode error         VOCM 1.65 V, Vicm 1.0 V, worst of 30 samples    7.93                          0.00   2.21   7.93   mV      extracted
VOCM to output common mode       DC                                              0.9982 0.9965  0.9957 0.9989  0.9957 0.9982 0.9989 V/V     extracted
VOCM to output common mode       peak above DC, to 100 MHz                       0.82   0.57    0.79   0.87    0.57   0.82   0.87   dB      extracted
THD                              20 kHz, 2 Vppd, VOCM 1.5 V                      -113.5 -118.5  -107.4 -118.7  -118.7 -113.5 -107.4 dBc     extracted
THD                              200 kHz, 2 Vppd, VOCM 1.5 V                     -93.7  -98.7   -87.5  -98.9   -98.9  -93.7  -87.5  dBc     extracted
THD                              1 MHz, 2 Vppd, VOCM 1.5 V                       -84.0  -93.2   -78.2  -88.4   -93.2  -84.0  -78.2  dBc     extracted
THD with mismatch                20 kHz, 2 Vppd, VOCM 1.5 V, worst of 10 samples -113.4                        -113.6 -113.5 -113.4 dBc     extracted
THD from the model               20 kHz, 2 Vppd, VOCM 1.5 V, worst of 10 samples -114.3                        -114.4 -114.3 -114.3 dBc     model
Input-referred noise             10 kHz, source and network included             9.10   8.13    10.92  7.51    7.51   9.10   10.92  nV/rtHz extracted
Dynamic range                    1 kHz to 1 MHz, Vicm 1.0 to 1.8 V               93.2   94.1    91.5   94.9    91.5   93.2   94.9   dB      model
Model noise error                1 kHz to 1 MHz, against .noise                  0.76                          0.76   0.76   0.76   %       model
Closed-loop bandwidth            -3 dB                                           28.5   25.8    19.6   41.5    19.6   28.5   41.5   MHz     extracted
Loaded gain-bandwidth            loop gain at 1 MHz over 0.344                   77.5   86.7    54.4   109.9   54.4   77.5   109.9  MHz     extracted
Loop gain                        1 MHz, differential                             28.5   29.5    25.5   31.6    25.5   28.5   31.6   dB      extracted
Phase margin, differential                                                       77.5   74.5    82.6   72.1    72.1   77.5   82.6   deg     extracted
Phase margin, common mode                                                        71.9   80.4    74.1   68.3    68.3   71.9   80.4   deg     extracted
Slew rate, rising                2 V step, 20 % to 80 %                          12.6   12.3    11.3   14.1    11.3   12.6   14.1   V/us    extracted
Slew rate, falling               2 V step, 20 % to 80 %                          12.6   12.3    11.3   14.1    11.3   12.6   14.1   V/us    extracted
Overshoot                        2 V step                                        11.1   11.0    9.1    12.8    9.1    11.1   12.8   %       extracted
Output common-mode kick          2 V step                                        213    205     196    230     196    213    230    mV      extracted
Settling time                    2 V step to 0.24 mV                             213    223     247    180     180    213    247    ns      extracted
Start-up time                    PD release or supply ramp to 1 mV               4.25   6.65    4.81   3.46    3.46   4.25   6.65   us      extracted
PD release settling              0.45 V input held, differential to 0.24 mV      1.40   1.37    1.63   1.27    1.27   1.40   1.63   us      extracted
PD release common-mode excursion 0.45 V input held                               1.09   1.06    1.03   1.13    1.03   1.09   1.13   V       extracted
Input offset, sigma              30 samples                                      0.139                         0.139  0.139  0.139  mV      extracted
Supply current                   PD low                                          3.606                         3.606  3.606  3.606  mA      extracted
Power-down supply current        PD high, IREF included                          10.00  10.00   10.00  10.00   10.00  10.00  10.00  uA      extracted
IREF pin voltage                 PD high                                         0.021  0.020   0.027  0.017   0.017  0.021  0.027  V       extracted
Least saturation margin          2 Vppd, 20 kHz and 1 MHz, with crossings        66.0   77.7    77.2   56.4    53.2   66.0   78.1   mV      schematic
Core DC gain                     in the gain network                             103.5  111.2   99.0   110.1   99.0   103.5  111.2  dB      extracted
================================ =============================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
