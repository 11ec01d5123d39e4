Model against transistors
=========================

The error and noise model (gopeli/model.py) is compared with transistor transients of the whole
driver, extracted core with the bias and gain cells as schematics, by ``make model-compare``. It runs
``signoff sim compare/gopeli_compare.toml compare`` at tt and ss_hot, and this page is written from
the runs' compare.csv files by ``python3 -m gopeli.model record``. Each transistor point is a
transient at the stated frequency and amplitude, with the FFT over its last 4 periods. The model
takes its output-stage HD3 and its HD2 from one 100 kHz transient at full scale of the same corner,
and scales them with amplitude and with the loop gain of the same run. The error is the model's THD
less the transistors' THD, so a positive error is a pessimistic model.

====== ========= ================== ================= =============== =========== ==========
Corner Frequency Amplitude (V peak) Transistors (dBc) HD2 / HD3 (dBc) Model (dBc) Error (dB)
====== ========= ================== ================= =============== =========== ==========
tt     200 kHz   1.000              -84.0             -169 / -84.0    -84.0       +0.1
tt     1 MHz     0.998              -72.6             -136 / -72.7    -69.4       +3.2
tt     1 MHz     0.499              -86.6             -145 / -86.6    -81.4       +5.2
tt     1 MHz     0.249              -99.1             -151 / -99.1    -93.5       +5.7
tt     200 kHz   0.500              -97.7             -194 / -97.7    -96.0       +1.6
tt     20 kHz    1.000              -103.9            -192 / -104.0   -104.0      -0.1
ss_hot 200 kHz   1.005              -75.9             -150 / -75.9    -75.8       +0.0
ss_hot 1 MHz     1.001              -64.6             -123 / -64.6    -61.5       +3.1
ss_hot 1 MHz     0.500              -78.7             -133 / -78.7    -73.5       +5.2
ss_hot 1 MHz     0.250              -91.2             -140 / -91.2    -85.5       +5.7
ss_hot 200 kHz   0.502              -89.7             -160 / -89.7    -87.9       +1.8
ss_hot 20 kHz    1.005              -95.8             -173 / -95.8    -95.8       -0.1
====== ========= ================== ================= =============== =========== ==========

Fitted over every point above, the input pair's constant c that gives the least rms error within its bounds of 12 (weak inversion) and 32 (strong inversion) is 32.0, with an rms error of 3.47 dB. The model uses c = 32.

Runs: build/compare/tt/spec/compare/tt, build/compare/ss_hot/spec/compare/ss_hot.
