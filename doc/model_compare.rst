Model against transistors
=========================

The error and noise model (gopeli/model.py) predicts THD from two third-order terms, which it sums as
phasors, and a second-order term from mismatch. The output stage's term is the third harmonic x3 that
M11/M12 need at their gates to carry the load current of the swing. The first stage must push that
harmonic through Cc, and the loop suppresses it, so the term is x3 / Vout / ((1 + 1/A2) (1 + T)) with the
differential loop gain T taken at three times the signal frequency and A2 = gm / Y the output stage's
gain into its load. The model takes x3 from the gate voltage of M11 against its drain current along a 100
kHz transient of the whole driver at 1.1 times full scale, corrected for the drain voltage by gds / gm,
and drives that curve with the load current of each frequency and amplitude. The input pair's term is the
pair's own cubic (Vid / Veff)^2 / c on its error voltage, referred to the output through T / (1 + T) at
three times the frequency. At 1 MHz the two terms lie nearly in antiphase, so the pair's term lowers THD.
HD2 is scaled from the same transient with amplitude and with the inverse of the loop gain.

The terms hold while every conducting device at the output devices' gates keeps 50 mV of saturation
margin over the full-scale part of that transient. With less margin the first stage distorts on its own,
so the model stops with an error rather than report a THD that is too low.

The runs below were made by ``signoff sim build/work_model/compare_16.toml compare --corner C`` at each
corner, and this page is written from their compare.csv files by ``python3 -m gopeli.model record``.
``make model-compare`` does both at tt and ss_hot. The runs simulate every cell as its schematic netlist.
Each transistor point is a transient at the stated frequency and amplitude, with the FFT over its last 4
periods. The error is the model's THD less the transistors' THD, so a positive error is a pessimistic
model. The model must agree within 2 dB at 200 kHz and 1 MHz at full and half scale, and the record
command fails otherwise.

====== ========= ================== ================= ============ =================== =========== ==========
Corner Frequency Amplitude (V peak) Transistors (dBc) Gate x3 (uV) Output / pair (dBc) Model (dBc) Error (dB)
====== ========= ================== ================= ============ =================== =========== ==========
tt     200 kHz   1.000              -84.2             1560 / 1549  -84.8 / -125.5      -84.9       -0.7
tt     1 MHz     0.999              -72.8             1610 / 1668  -70.3 / -83.5       -72.5       +0.3
tt     1 MHz     0.500              -86.8             169 / 174    -83.9 / -95.6       -86.5       +0.3
tt     1 MHz     0.250              -99.3             20 / 21      -96.3 / -107.6      -99.0       +0.3
tt     200 kHz   0.500              -97.8             163 / 162    -98.4 / -137.5      -98.5       -0.7
tt     20 kHz    1.000              -104.1            1558 / 1544  -104.8 / -185.4     -104.8      -0.8
ss_hot 200 kHz   1.005              -76.1             2873 / 2843  -76.8 / -119.5      -76.8       -0.8
ss_hot 1 MHz     1.002              -64.7             2966 / 3211  -62.2 / -77.8       -63.7       +1.0
ss_hot 1 MHz     0.501              -78.8             307 / 329    -75.9 / -89.8       -77.9       +0.9
ss_hot 1 MHz     0.251              -91.3             37 / 39      -88.4 / -101.8      -90.4       +0.9
ss_hot 200 kHz   0.502              -89.9             294 / 292    -90.5 / -131.6      -90.6       -0.7
ss_hot 20 kHz    1.005              -96.0             2866 / 2829  -96.8 / -179.5      -96.8       -0.8
====== ========= ================== ================= ============ =================== =========== ==========

The 8 points at 200 kHz and 1 MHz at full and half scale lie within 2 dB, and the largest error is +1.0
dB (ss_hot, 1 MHz, 1.00 V peak). Gate x3 is the third harmonic at the output devices' gates, from the
transistors and from the model's curve. Fitted over every point above, the input pair's constant c that
gives the least rms error within its bounds of 12 (weak inversion) and 32 (strong inversion) is 12.0,
with an rms error of 0.73 dB. The model uses c = 12.

Runs: build/work_model/m16_tt/spec/compare/tt, build/work_model/m16_ss_hot/spec/compare/ss_hot.
