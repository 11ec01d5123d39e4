.. typed out by python3 -m gopeli.datasheet from gopeli build/signoff/gopeli/spec/values.csv, gopeli_schematic build/signoff/gopeli_schematic/spec/values.csv, gopeli_core build/signoff/gopeli_core/spec/values.csv

========================== ======================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
Parameter                  Conditions                               tt     ss_cold ss_hot ff_cold Min    Typ    Max    Unit    Source
========================== ======================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
Differential gain          100 kHz, 2 Vppd                          1.9999 1.9999  1.9998 1.9999  1.9998 1.9999 1.9999 V/V     extracted
Output common-mode error   against VOCM                             1.25   0.20    4.20   3.34    0.20   1.25   4.20   mV      extracted
THD                        20 kHz, 2 Vppd                           -113.4 -118.3  -107.2 -118.5  -118.5 -113.4 -107.2 dBc     extracted
THD                        200 kHz, 2 Vppd                          -93.6  -98.6   -87.4  -98.7   -98.7  -93.6  -87.4  dBc     extracted
THD                        1 MHz, 2 Vppd                            -83.9  -94.3   -78.0  -88.2   -94.3  -83.9  -78.0  dBc     extracted
THD with mismatch          20 kHz, 2 Vppd, worst of 10 samples      -113.1                        -113.7 -113.4 -113.1 dBc     extracted
THD from the model         20 kHz, 2 Vppd, worst of 10 samples      -113.9                        -114.5 -114.2 -113.9 dBc     model
Input-referred noise       10 kHz, source and network included      9.10   8.13    10.92  7.51    7.51   9.10   10.92  nV/rtHz extracted
Dynamic range              1 kHz to 1 MHz, Vicm 1.0 to 1.8 V        93.2   94.1    91.5   94.9    91.5   93.2   94.9   dB      model
Model noise error          1 kHz to 1 MHz, against .noise           0.76                          0.76   0.76   0.76   %       model
Closed-loop bandwidth      -3 dB                                    28.5   25.8    19.6   41.5    19.6   28.5   41.5   MHz     extracted
Loaded gain-bandwidth      loop gain at 1 MHz over 0.344            76.8   86.1    53.9   109.3   53.9   76.8   109.3  MHz     extracted
Loop gain                  1 MHz, differential                      28.4   29.4    25.4   31.5    25.4   28.4   31.5   dB      extracted
Phase margin, differential                                          77.3   75.2    82.3   71.9    71.9   77.3   82.3   deg     extracted
Phase margin, common mode                                           60.8   70.2    61.1   58.5    58.5   60.8   70.2   deg     extracted
Slew rate, rising          2 V step, 20 % to 80 %                   12.2   11.5    11.0   13.5    11.0   12.2   13.5   V/us    extracted
Slew rate, falling         2 V step, 20 % to 80 %                   12.2   11.5    11.0   13.5    11.0   12.2   13.5   V/us    extracted
Overshoot                  2 V step                                 9.8    10.0    8.2    11.2    8.2    9.8    11.2   %       extracted
Output common-mode kick    2 V step                                 246    247     219    271     219    246    271    mV      extracted
Settling time              2 V step to 0.24 mV                      264    248     309    238     238    264    309    ns      extracted
Start-up time              PD release or supply ramp to 1 mV        2.42   2.13    2.72   2.17    2.13   2.42   2.72   us      extracted
Input offset, sigma        30 samples                               0.173                         0.173  0.173  0.173  mV      extracted
Supply current             PD low                                   3.546                         3.546  3.546  3.546  mA      extracted
Power-down supply current  PD high, IREF included                   10.00  10.00   10.00  10.00   10.00  10.00  10.00  uA      extracted
IREF pin voltage           PD high                                  0.021  0.020   0.027  0.017   0.017  0.021  0.027  V       extracted
Least saturation margin    2 Vppd, 20 kHz and 1 MHz, with crossings 71.3   83.9    79.0   63.4    62.5   71.3   85.1   mV      schematic
Core DC gain               in the gain network                      103.3  111.1   98.7   109.8   98.7   103.3  111.1  dB      extracted
========================== ======================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
