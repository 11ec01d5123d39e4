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

The runs below were made by ``signoff sim compare/gopeli_compare.toml compare --corner C`` at each
corner, and this page is written from their compare.csv files by ``python3 -m gopeli.model record``.
``make model-compare`` does both at tt and ss_hot. The runs simulate the core as extracted from its
layout, with the bias and gain cells as schematics. Each transistor point is a transient at the stated
frequency and amplitude, with the FFT over its last 4 periods. The error is the model's THD less the
transistors' THD, so a positive error is a pessimistic model. The model must agree within 2 dB at 200 kHz
and 1 MHz at full and half scale, and the record command fails otherwise.

====== ========= ================== ================= ============ =================== =========== ==========
Corner Frequency Amplitude (V peak) Transistors (dBc) Gate x3 (uV) Output / pair (dBc) Model (dBc) Error (dB)
====== ========= ================== ================= ============ =================== =========== ==========
tt     200 kHz   1.000              -93.5             520 / 511    -94.2 / -127.5      -94.4       -0.8
tt     1 MHz     0.999              -83.9             549 / 536    -80.0 / -85.7       -85.5       -1.6
tt     1 MHz     0.499              -97.4             62 / 60      -93.0 / -97.7       -99.1       -1.7
tt     1 MHz     0.250              -109.8            8 / 7        -105.3 / -109.8     -111.5      -1.7
tt     200 kHz   0.500              -106.6            58 / 57      -107.2 / -139.5     -107.4      -0.8
tt     20 kHz    1.000              -113.4            519 / 510    -114.2 / -187.5     -114.2      -0.8
ss_hot 200 kHz   1.005              -87.3             769 / 746    -88.1 / -122.1      -88.3       -0.9
ss_hot 1 MHz     1.002              -78.0             805 / 798    -73.9 / -80.4       -79.1       -1.1
ss_hot 1 MHz     0.501              -91.9             88 / 86      -87.2 / -92.4       -93.2       -1.3
ss_hot 1 MHz     0.251              -104.4            11 / 10      -99.5 / -104.5      -105.7      -1.4
ss_hot 200 kHz   0.502              -100.7            83 / 81      -101.4 / -134.1     -101.6      -0.9
ss_hot 20 kHz    1.005              -107.2            768 / 744    -108.1 / -182.1     -108.1      -1.0
====== ========= ================== ================= ============ =================== =========== ==========

The 8 points at 200 kHz and 1 MHz at full and half scale lie within 2 dB, and the largest error is -1.7
dB (tt, 1 MHz, 0.50 V peak). Gate x3 is the third harmonic at the output devices' gates, from the
transistors and from the model's curve. Fitted over every point above, the input pair's constant c that
gives the least rms error within its bounds of 12 (weak inversion) and 32 (strong inversion) is 15.2,
with an rms error of 0.62 dB. The model uses c = 12.

Runs: build/compare/tt/spec/compare/tt, build/compare/ss_hot/spec/compare/ss_hot.
