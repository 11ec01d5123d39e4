# Gopeli

Gopeli is a fully differential ADC driver for the 12-bit SAR converter of a general-purpose
microcontroller, built on IHP SG13G2 with sg13_hv MOS only. It has a fixed gain of 2, delivers 2 Vppd
into 5 pF and 10 kOhm across its outputs, and runs from 3.0 V to 3.6 V over -40 C to 105 C. A two-stage
Miller OTA with a folded-cascode first stage and a PMOS input pair closes the gain through an rppd network
of 1 kOhm input and 2 kOhm feedback resistors per side. Continuous-time common-mode feedback holds the
output common mode at the VOCM pin, within 10 mV over a VOCM of 1.35 V to 1.65 V and a source common mode
of 1.0 V to 1.8 V, and a wide-swing cascode bias generator fed by a 10 uA reference sets every current.

```
            +---------------+          +==========================+
  INP ----->|  gopeli_gain  |-- VIP -->||       gopeli_ota       ||-- VOP --+------> OUTP
            |  Rin 1k       |          ||  folded cascode, PMOS  ||         |
  INN ----->|  Rf 2k, Cf    |-- VIN -->||  pair, Miller CS out   ||-- VON --|--+---> OUTN
            |  per side     |<-- VOP --||                        ||         |  |
            +---------------+<-- VON   ||          ^ VCMC        ||         |  |
                                       ||  +-----------------+   ||<- VSP --+  |
  VOCM ------------------------------->||  |   gopeli_cmfb   |   ||<- VSN -----+
                                       ||  +-----------------+   ||
                                       +==== gopeli_core, drawn ==+
            +---------------+
  IREF ---->|  gopeli_bias  |--- VBP VBPT VBPS VBPC VBN VBNC PDB ---> core
  PD ------>|               |
            +---------------+
```

The design is driven by the input-referred noise budget of the folded-cascode stage. The folding sinks run
at about 0.5 V of saturation voltage with a length of 14 um, so that their transconductance is a fifth of
the input pair's and their flicker noise is small, and the PMOS input pair has 4800 um2 of gate per side
for flicker noise, at a length of 0.8 um for its transconductance. The output devices M11/M12 are 40 um
wide, so that the third harmonic that their gates need, which the first stage must drive through the
Miller capacitor, keeps THD at 1 MHz under -78 dBc at every corner at VOCM 1.5 V. VBNC comes from a diode
over a resistor foot, so that the folding nodes follow the sinks' saturation voltage over temperature and
the NMOS cascodes keep room under the lower gate voltage of the wider output devices. The CMFB's error
pair shares one tail and one well, undegenerated, so its DC gain holds the output common mode over both
ranges, while a lag from the sense node to VOCM and a lead from the outputs to the tail gates set its
margin. The tail and the output sources take their gate from a bias line of their own, VBPT, so that the
CMFB tails keep the small node that the lead needs. The reasons for each
size stand beside the device in the schematics, doc/operating_points.rst lists every device's operating
point at tt, ss_hot and ff_cold (`make oppoints`), and doc/design_notes.rst keeps the failures met while
sizing and drawing.

The OTA and its common-mode feedback are drawn as one core, gopeli_core, by layout/gopeli_core.py from the
kit's PCells, with every device and every wire placed by coordinates from the tables at the script's top
and the two halves drawn as mirror images about the vertical axis: a common-centroid input pair in two
rows with dummies and its own well ring, the folding sinks and the CMFB diodes in two crossed
common-centroid rows, the cascodes, the top sources and the CMFB error pair interdigitated on the axis,
the output devices mirrored at the outer edges, the Miller capacitors over the NMOS rows and the CMFB's
capacitors over the pair and the error pair's band. Every route that carries more than 0.2 mA is drawn
for twice its peak current against the kit's current-density table, and doc/design_notes.rst lists
those routes with their width, via count and resistance (`$PYTHON_EXE layout/routes.py`). The core is
68,672 um2, over the plan's budget of 60,000 um2 for the reason given in the design notes. The bias
generator and the gain network are not drawn yet and are simulated as schematics with estimated wire
loads.

![gopeli_core layout](doc/images/gopeli_core_layout.png)

## Results

The datasheet, doc/datasheet.rst, gives every figure at each corner with its minimum, typical and
maximum, marks each as coming from the model, the schematic or the extracted core, and holds the
absolute ratings with the stress exceptions, the power-down behaviour and the application notes. The
worst figures below come from `signoff run --release` of the three configurations that `make test` runs:
signoff/gopeli.toml for the specification's rows, with the extracted core and the bias and gain cells as
schematics, signoff/gopeli_schematic.toml for the rows that probe devices by name on the schematic
netlists, and signoff/gopeli_core.toml for the drawn core alone. gopeli_core and gopeli_schematic end in
SIGNOFF PASS. gopeli ends in SIGNOFF OPEN with one row open, release_cm: the output common mode leaves
VOCM by about 1.1 V while the driver wakes from power-down, against 0.3 V, and the row stands as out of
reach with three recorded attempts (doc/attempts). No bench of the three runs reached its operating point
through ngspice's transient fallback. signoff/pending also holds three items of the project's own, which
no configuration checks: the core's area against the plan's budget, the stress while the driver wakes,
which waits for the same ordered release, and the noise at the converter, which comes with the second
gain.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| function, gain (function_tt at tt alone) | 1.99 to 2.01 | 1.9998 | ss_hot | extracted core |
| vocm, output common-mode error | at most 10 mV | 2.48 mV | ss_hot | extracted core |
| vocm_range, VOCM 1.35 V to 1.65 V, Vicm 1.0 V to 1.8 V (project row) | at most 10 mV | 4.29 mV | ss_hot | extracted core |
| vocm_range_mismatch, every one of 30 seeds (project row) | at most 10 mV | 7.93 mV | tt | extracted core |
| vocm_gain, vocm_peak, the VOCM pin (project rows) | at least 0.99, at most 1 dB | 0.9957, 0.87 dB | ss_hot, ff_cold | extracted core |
| thd, 2 Vppd at 20 kHz (thd_stretch at -88 dBc) | at most -80 dBc | -107.4 dBc | ss_hot | extracted core |
| thd_200k, 2 Vppd at 200 kHz (project row) | at most -80 dBc | -87.5 dBc | ss_hot | extracted core |
| thd_1m, 2 Vppd at 1 MHz (project row) | at most -74 dBc | -78.2 dBc | ss_hot | extracted core |
| noise at 10 kHz | at most 12 nV/rtHz | 10.92 nV/rtHz | ss_hot | extracted core |
| bandwidth, closed loop | at least 8 MHz | 19.6 MHz | ss_hot | extracted core |
| pm_dm, differential loop | at least 60 deg | 72.1 deg | ff_cold | extracted core |
| pm_cm, common-mode loop | at least 50 deg | 68.3 deg | ff_cold | extracted core |
| startup | at most 10 us | 6.65 us | ss_cold | extracted core |
| release_settle, PD release with 0.45 V held (project row) | at most 2 us | 1.63 us | ss_hot | extracted core |
| release_cm, PD release (project row, out of reach) | at most 0.3 V | 1.13 V | ff_cold | extracted core |
| offset, sigma of 30 seeds | at most 2 mV | 0.14 mV | tt | extracted core |
| iq, supply current | at most 3.8 mA | 3.61 mA | tt | extracted core |
| dr, dynamic range over 1 kHz to 1 MHz (dr_stretch at 91 dB) | at least 88 dB | 91.5 dB | ss_hot | model |
| model_noise, model against .noise over 1 kHz to 1 MHz | at most 10 % | 0.76 % | tt | model |
| thd_mismatch, 20 kHz, every one of 10 seeds (project row) | at most -80 dBc | -113.4 dBc | tt | extracted core |
| thd_model_mismatch, model at 20 kHz, 10 seeds (project row) | at most -80 dBc | -114.3 dBc | tt | model |
| loop_gain_1m, gbw (project rows) | at least 24 dB, 30 MHz | 25.5 dB, 54.4 MHz | ss_hot | extracted core |
| settling of a 2 V step to 0.24 mV (project row) | at most 350 ns | 247 ns | ss_hot | extracted core |
| slew_rise, slew_fall, overshoot, cm_kick (project rows) | 8 V/us, 15 %, 300 mV | 11.3 V/us, 12.8 %, 230 mV | ss_hot, ff_cold | extracted core |
| iref_pd, ipd in power-down (project rows) | 0 V to 3.0 V, at most 11 uA | 0.027 V, 10.0 uA | | extracted core |
| headroom, headroom_vocm over 2 Vppd, VOCM 1.35 V to 1.65 V (project rows) | at least 50 mV | 53.0 mV | ff_hot_low_bcs | schematic |
| stress, device states above 3.3 V not listed, -40 C and 105 C (project row) | 0 | 0 | ff_cold | schematic |
| dc_gain of the core (own row) | at least 80 dB | 99.0 dB | ss_hot | extracted core |
| core DRC, LVS, area | zero errors, match | 68,672 um2 | | drawn core |

signoff labels the rows of signoff/gopeli.toml as met on the schematic, because the bias and gain cells
are schematics, while the netlist that each run simulates holds gopeli_core as extracted by Magic.

The model (gopeli/model.py, with its ngspice runs in gopeli/simulation.py) runs its own `.noise` sweeps
at Vicm = 1.0 V, 1.5 V and 1.8 V, the differential loop gain and a 100 kHz transient at every corner,
fits the noise to k^2/f + Vw^2 over 1 kHz to 1 MHz and predicts the dynamic range and THD against
amplitude and frequency. Its THD follows the mechanism of the output stage: the third harmonic at the
M11/M12 gates, pushed through the Miller capacitor and suppressed by the loop, summed as a phasor with
the input pair's own cubic term. `make model-compare` holds it against transistor transients at 200 kHz
and 1 MHz, at full and half scale, at tt and ss_hot on the extracted core (doc/model_compare.rst), where
it agrees within 1.7 dB. The planted circuit fault tests/faults/gain_rppd_narrow.patch draws the gain
network's rppd units 1 um wide, and the dr row catches it.

The headroom row takes the least drain-source voltage above saturation of every conducting device over
2 Vppd transients at 20 kHz and 1 MHz, at Vicm = 1.0 V, 1.5 V and 1.8 V, at the four corners and at the
three crossings that the specification's ranges allow, the ff, 3.0 V, 105 C one at both resistor corners
too, and row headroom_vocm repeats it at VOCM = 1.35 V and 1.65 V. It runs on the schematic netlists because it
probes devices by instance name, which extraction renumbers, and extraction adds capacitance alone. The
stress row does the same for the listing of the largest |VGS|, |VGD| and |VDS| of every device at
ff_cold (3.6 V) at -40 C and 105 C, in normal operation, in power-down, across the PD edges and in a
settled power-down, written out by `make stress` to doc/stress.rst.

`make crossings` runs thd, noise and stb at Vicm = 1.0 V and 1.8 V at every corner, and function, stb and
noise at the three crossings, on the extracted core, outside CI. Its last results are in
doc/crossings.rst, where every one of the 36 cases met its rows. Noise at 10 kHz is at most 11.08 nV/rtHz
there (ss_hot, Vicm = 1.0 V), under the 11.4 nV/rtHz that the second gain's switch leaves. The
common-mode margin is at least 67.7 degrees and the differential margin at least 70.7 degrees (both at
ff_cold with Vicm = 1.0 V), and the
output common-mode error at the operating point at most 3.3 mV. These are the runs of this release.

This IP has no logic. The PD pin drives an analog inverter, so no logic bench, reset test or OpenROAD flow
applies.

## Use

    make sim              # the whole driver at tt (CORNER=ss_hot for another corner), every bench's figures
    make test             # what CI runs: pytest, the layout rule script, then signoff run on each configuration
    make release          # signoff run --release on each configuration
    make crossings        # the crossings outside CI, written to doc/crossings.rst
    make model-compare    # the model against transistor THD, written to doc/model_compare.rst
    make stress           # the device stress listing at ff_cold, -40 C and 105 C, written to doc/stress.rst
    make oppoints         # every device's operating point at tt, ss_hot and ff_cold, in doc/operating_points.rst
    make plots            # the datasheet's curves in doc/images, after make model-compare
    make characteristics  # the datasheet's table, from the values of the last signoff runs

`make sim` and `make test` first install the Python packages of requirements.txt with `python3 -m pip
install --quiet -r requirements.txt` (`make requirements`, repeated only when the file changes), and build
the netlists and the core's layout that the benches simulate.

`make netlists` builds the leaf netlists from the schematics in xschem/ into build/netlists, and the core's
netlist for LVS without the estimated wire loads. `make layout` writes build/gds/gopeli_core.gds from
layout/gopeli_core.py, `make rules` measures LU.b and the wide-metal spacing rules on it with
layout/rules.py, and `make picture` redraws doc/images/gopeli_core_layout.png from it.
benches/headroom.sp and benches/stress.sp are typed out from the netlists by `python3 -m gopeli.headroom
deck` and `python3 -m gopeli.stress deck`, and sign-off compares the committed decks with freshly built
ones. doc/characteristics.rst is typed out by `python3 -m gopeli.datasheet`, doc/model_compare.rst by
`python3 -m gopeli.model record`, doc/stress.rst by `python3 -m gopeli.stress table` and
doc/operating_points.rst by `python3 -m gopeli.oppoint table`. `signoff extract signoff/gopeli_core.toml
gopeli_core` runs LVS on the core in seconds while drawing.

## Tools

The project needs these on the machine:

| Tool | Version used |
|---|---|
| signoff, the project's sign-off | 1.6c |
| ngspice | 45 |
| xschem | 3.4.7 |
| KLayout, with its Python module in PYTHON_EXE | 0.30.8 |
| Magic and netgen, used by signoff | 8.3.629, 1.5.321 |
| IHP SG13G2 process kit under PDK_ROOT | as installed with this machine |
| Python | 3.11 |
| numpy, scipy, pytest, matplotlib | 2.4.6, 1.17.1, 9.2.0, 3.11.2 (requirements.txt) |

signoff prints its verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands on the pending list, which CI accepts while the design is unfinished.
`signoff run --release` adds the release bars, under which nothing may be open.
