.. typed out by python3 -m gopeli.datasheet from gopeli build/signoff/gopeli/spec/values.csv, gopeli_schematic build/signoff/gopeli_schematic/spec/values.csv, gopeli_core build/signoff/gopeli_core/spec/values.csv

========================== ======================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
Parameter                  Conditions                               tt     ss_cold ss_hot ff_cold Min    Typ    Max    Unit    Source
========================== ======================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
Differential gain          100 kHz, 2 Vppd                          1.9998 1.9999  1.9997 1.9999  1.9997 1.9998 1.9999 V/V     extracted
Output common-mode error   against VOCM                             4.20   4.64    0.84   6.39    0.84   4.20   6.39   mV      extracted
THD                        20 kHz, 2 Vppd                           -103.9 -110.1  -95.8  -111.3  -111.3 -103.9 -95.8  dBc     extracted
THD with mismatch          20 kHz, 2 Vppd, worst of 10 samples      -103.8                        -104.0 -103.9 -103.8 dBc     extracted
THD from the model         20 kHz, 2 Vppd, worst of 10 samples      -103.8                        -104.1 -103.9 -103.8 dBc     model
Input-referred noise       10 kHz, source and network included      9.09   8.13    10.91  7.51    7.51   9.09   10.91  nV/rtHz extracted
Dynamic range              1 kHz to 1 MHz, Vicm 1.0 to 1.8 V        93.2   94.1    91.6   94.9    91.6   93.2   94.9   dB      model
Model noise error          1 kHz to 1 MHz, against .noise           0.77                          0.77   0.77   0.77   %       model
Closed-loop bandwidth      -3 dB                                    23.2   20.4    15.9   33.9    15.9   23.2   33.9   MHz     extracted
Loaded gain-bandwidth      loop gain at 1 MHz over 0.344            70.6   80.1    48.6   102.0   48.6   70.6   102.0  MHz     extracted
Loop gain                  1 MHz, differential                      27.7   28.8    24.5   30.9    24.5   27.7   30.9   dB      extracted
Phase margin, differential                                          73.4   66.6    79.2   67.3    66.6   73.4   79.2   deg     extracted
Phase margin, common mode                                           57.8   68.4    58.5   55.0    55.0   57.8   68.4   deg     extracted
Slew rate, rising          2 V step, 20 % to 80 %                   10.4   10.2    9.2    11.6    9.2    10.4   11.6   V/us    extracted
Slew rate, falling         2 V step, 20 % to 80 %                   10.4   10.2    9.2    11.7    9.2    10.4   11.7   V/us    extracted
Overshoot                  2 V step                                 9.0    9.4     6.1    11.4    6.1    9.0    11.4   %       extracted
Output common-mode kick    2 V step                                 222    224     196    244     196    222    244    mV      extracted
Settling time              2 V step to 0.24 mV                      255    253     291    221     221    255    291    ns      extracted
Start-up time              PD release or supply ramp to 1 mV        2.06   2.25    2.35   1.89    1.89   2.06   2.35   us      extracted
Input offset, sigma        30 samples                               0.196                         0.196  0.196  0.196  mV      extracted
Supply current             PD low                                   3.573                         3.573  3.573  3.573  mA      extracted
Power-down supply current  PD high, IREF included                   10.00  10.00   10.00  10.00   10.00  10.00  10.00  uA      extracted
IREF pin voltage           PD high                                  0.021  0.020   0.027  0.017   0.017  0.021  0.027  V       extracted
Least saturation margin    2 Vppd, 20 kHz and 1 MHz, with crossings 90.7   64.8    59.8   64.4    59.2   90.7   90.7   mV      schematic
Core DC gain               in the gain network                      100.1  107.1   95.8   106.8   95.8   100.1  107.1  dB      extracted
========================== ======================================== ====== ======= ====== ======= ====== ====== ====== ======= =========
