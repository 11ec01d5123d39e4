Gopeli ADC driver
=================

Gopeli is a fully differential driver for the 12-bit SAR converter of a general-purpose microcontroller,
built on IHP SG13G2 with sg13_hv MOS only. It has a fixed gain of 2, delivers 2 Vppd into 5 pF and
10 kOhm across its outputs, and keeps at least 91.5 dB of dynamic range from 1 kHz to 1 MHz (model).
Its THD at 2 Vppd at VOCM 1.5 V is at most -87.5 dBc at 200 kHz and -78.2 dBc at 1 MHz (extracted).
It holds the output common mode within 4.3 mV of VOCM over a VOCM of 1.35 V to 1.65 V and a source
common mode of 1.0 V to 1.8 V (extracted), runs from a single supply of 3.0 V to 3.6 V over -40 C to
105 C and draws 3.61 mA at tt (extracted). These figures come from the table of electrical
characteristics below.

A two-stage Miller OTA with a folded-cascode first stage and a PMOS input pair closes the gain through
an rppd network of 1 kOhm input and 2 kOhm feedback resistors per side, with a MIM capacitor across each
feedback resistor. Continuous-time common-mode feedback holds the output common mode at the VOCM pin. A
wide-swing cascode bias generator, fed by a 10 uA reference, sets every current. The OTA and its
common-mode feedback are drawn as one core of 68,672 um2, gopeli_core.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - signal inputs, each through its own 1 kOhm input resistor
   * - OUTP, OUTN
     - output
     - differential output, OUTP - OUTN = 2 (INP - INN)
   * - VOCM
     - input
     - output common-mode reference, 1.35 V to 1.65 V (half of a 2.7 V to 3.3 V converter reference),
       a gate and 5.8 pF to the common-mode sense node, no DC current, driven from a low-impedance
       source
   * - IREF
     - input
     - 10 uA reference current into the pin, from a source with no added capacitance
   * - PD
     - input
     - power-down, active high, AVDD CMOS levels
   * - AVDD, AVSS
     - supply
     - 3.0 V to 3.6 V, one supply domain

Absolute ratings
----------------

The sg13_hv devices are rated for 3.3 V between any two terminals, and the supply reaches 3.6 V. The
ratings below keep every device within 3.3 V except the listed exceptions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
   * - AVDD to AVSS
     - 3.6 V
   * - INP, INN, VOCM, PD
     - AVSS to AVDD
   * - Differential input at 3.6 V
     - at most twice full scale (1.05 V peak at INP - INN)
   * - Load capacitance from each output to AVSS
     - 10 pF
   * - IREF
     - 10 uA into the pin

An input of three times full scale at 3.6 V clips the outputs and pulls the first-stage outputs to
AVDD, which puts 3.6 V across the gate of M11/M12 and 3.42 V across M13/M14. The input limit above
avoids that state.

The stress listing (doc/stress.rst, ``make stress``) runs the whole driver at ff_cold, 3.6 V, at -40 C
and at 105 C, with PD toggled, twice full scale at the input and a settled power-down operating point,
on the schematic netlists. These devices exceed 3.3 V, each for the reason given.

.. list-table::
   :header-rows: 1

   * - Devices
     - State
     - Largest voltage
     - Reason
   * - MI1, MI2 (PD inverter)
     - every state
     - 3.60 V VGS, VGD
     - PD is a CMOS level on AVDD, so the inverter's gates swing across the whole supply
   * - MK1 to MK5, MC1 to MC7, MEA to MED (clamps)
     - power-down
     - 3.60 V VGS, VGD
     - switched on by PD or PDB across the supply
   * - M0 (tail source)
     - power-down
     - 3.60 V VDS, VGD
     - between AVDD and TAIL, which its clamp holds at AVSS
   * - M7, M8 (PMOS cascodes)
     - power-down
     - 3.60 V VDS, VGD
     - between T1/T2 clamped to AVDD and X1/X2 clamped to AVSS
   * - MB1, MB3, MB5, MB7 (bias mirrors)
     - power-down
     - 3.60 V VDS, VGD
     - between a PMOS line clamped to AVDD and an NMOS line clamped to AVSS
   * - MB7, MB5, M7, M8
     - PD transition
     - 3.85 V VDS
     - VBNC undershoots to -0.25 V for about 0.5 us after PD is released
   * - M3A, M3B, M4A, M4B (folding sinks)
     - PD transition
     - 3.56 V VDS
     - F1/F2 rise near AVDD for under 0.5 us after release, until VCMC recovers
   * - MC3, MC4 (clamps on T1/T2)
     - PD transition
     - 3.71 V VGD
     - T1/T2 overshoot AVDD by about 0.1 V as PD is asserted
   * - MC5 to MC7, M0 (tail and folding-node clamps, tail source)
     - PD transition
     - 3.6 V
     - TAIL, F1 and F2 rise near AVDD for about 0.3 us after release, and F1/F2 dip about 0.14 V below
       AVSS as PD is asserted
   * - M13, M14 (output sources)
     - PD transition
     - 3.40 V VDS
     - the outputs dip toward AVSS for about 20 ns while the first stage starts after release
   * - MK1 to MK5, MC1, MC2, MEA to MED, MB1, MB3
     - PD transition
     - 3.60 V
     - as in power-down, while the clamps switch

PD transition is the 5 us after each PD edge. Every stress above the supply lasts under 1 us per edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Source common mode Vicm
     - 1.0
     - 1.5
     - 1.8
     - V
   * - VOCM
     - 1.35
     - 1.5
     - 1.65
     - V
   * - IREF
     -
     - 10
     -
     - uA
   * - Source impedance, each input
     -
     - 50
     -
     - Ohm
   * - Resistance across the outputs
     -
     - 10
     -
     - kOhm
   * - Capacitance from each output to AVSS
     -
     - 10
     -
     - pF
   * - Output swing, differential
     -
     -
     - 2
     - Vppd
   * - Output swing, each output
     - VOCM - 0.5
     -
     - VOCM + 0.5
     - V

Electrical characteristics
--------------------------

The table gives each figure at the four corners of the specification, with the least and greatest over
them as minimum and maximum and the tt figure as typical. The saturation margin also counts the three
crossings of the ranges (ff at 3.0 V and 105 C, ss with fast passives, ff with slow passives). A sampled
row gives its worst sample at tt and the median as typical. The corners are tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C, slow resistors and capacitors), ss_hot (3.0 V, 105 C, slow passives) and ff_cold (3.6 V,
-40 C, fast passives). Offset and the sampled THD rows are taken at tt from fixed-seed mismatch runs.

Every testbench loads the driver with 10 kOhm across the outputs and 10 pF from each output to AVSS. The
specification's 5 pF across the outputs is the same differential load, and the 10 pF to AVSS also loads
the common-mode loop, more heavily than a capacitor across the outputs would.

The input offset sigma is 0.14 mV on the extracted core (30 seeds at tt). The schematic of the earlier
core gave 0.77 mV with the same seeds (``signoff sim`` of the offset bench with 30 samples on the schematic netlists), and
that is the conservative figure for a design. The kit's mismatch model draws a width and a length offset
per device that does not scale with the gate area. The schematic's pair is one device of 120 fingers and
takes one such draw, while the extraction splits it into 120 devices whose draws average.

The source column gives where each figure comes from. Extracted means the whole driver in ngspice with
gopeli_core as its layout extraction and the bias and gain cells as schematics with estimated wire
loads. Schematic means all four cells as schematics with estimated wire loads, used where a bench
probes devices by name. Model means the error and noise model (gopeli/model.py), which fits its own
``.noise`` run of the same netlists.

The table is typed out by ``make characteristics`` from the values that ``signoff run --release`` of
signoff/gopeli.toml, signoff/gopeli_schematic.toml and signoff/gopeli_core.toml left in
build/signoff/NAME/spec/values.csv for the sources of this release. signoff/gopeli_core.toml and
signoff/gopeli_schematic.toml ended in SIGNOFF PASS. signoff/gopeli.toml ended in SIGNOFF OPEN, with
every row met except release_cm, which stands as out of reach with its three recorded attempts (see
Power-down).

.. include:: characteristics.rst

signoff labels the rows of signoff/gopeli.toml as met on the schematic, because the bias and gain cells
are schematics, while each run's netlist holds gopeli_core as extracted by Magic.

Distortion against frequency
----------------------------

At 2 Vppd the third harmonic of the output stage sets THD at every frequency. M11/M12 need a distorted
gate voltage for the load current that they carry, the first stage drives that harmonic through the
Miller capacitor, and the loop suppresses it less as the frequency rises. Rows thd_200k and thd_1m
(bench band, extracted) hold THD at VOCM 1.5 V at most -87.4 dBc at 200 kHz and -78.0 dBc at 1 MHz over
the four corners, both at ss_hot. A 12-bit converter's SNR is 74 dB, so the driver stays under the
converter's quantization noise up to 1 MHz at full scale. At VOCM 1.35 V the outputs swing down to
0.85 V and the third harmonic of M11/M12 grows, so THD at 1 MHz is above -74 dBc at 3.0 V and 105 C,
and there the driver does not stay under a 12-bit converter's quantization noise at full scale. The
figures below come from ``make model-compare`` (doc/model_compare.rst) on the extracted core, and the
model figures from the same runs.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt, transistors
     - ss_hot, transistors
     - tt, model
     - ss_hot, model
   * - 20 kHz
     - -113.4 dBc
     - -107.2 dBc
     - -114.2 dBc
     - -108.1 dBc
   * - 200 kHz
     - -93.5 dBc
     - -87.3 dBc
     - -94.4 dBc
     - -88.3 dBc
   * - 1 MHz
     - -83.9 dBc
     - -78.0 dBc
     - -85.5 dBc
     - -79.1 dBc

HD3 falls by about 13 dB for every halving of the amplitude at 1 MHz (-91.9 dBc at half scale at ss_hot).
With mismatch (ten fixed seeds at tt, the distortion bench) HD2 stays far below HD3. The model is up to
1.7 dB optimistic at 200 kHz and 1 MHz, as doc/model_compare.rst shows.

.. image:: images/thd.png

Noise and dynamic range
-----------------------

The input-referred noise is flat above a flicker corner of about 3.3 kHz. The dynamic range is the
full-scale output of 0.7071 Vrms over the output noise integrated from 1 kHz to 1 MHz, taken by the
model as the worst of the source common modes 1.0 V, 1.5 V and 1.8 V. The white floor sets it, so it
is lowest at ss_hot (91.6 dB, model). The curves below are the model bench's ``.noise`` runs at
Vicm = 1.5 V from ``make plots``, with the model's fit over 1 kHz to 1 MHz.

.. image:: images/noise_density.png

Output common mode
------------------

The output common mode follows VOCM over 1.35 V to 1.65 V, half of a 2.7 V to 3.3 V converter reference,
with the source common mode anywhere from 1.0 V to 1.8 V. Over both ranges its error is at most 4.3 mV
(ss_hot, VOCM 1.65 V, Vicm 1.0 V), and with mismatch at most 7.9 mV in 30 fixed seeds at tt at the same
end of both ranges (rows vocm_range and vocm_range_mismatch, extracted). A run of 30 seeds at ss_hot over
the four ends of both ranges reached 9.2 mV, outside CI (``signoff sim`` of the cm bench, extracted).

.. list-table::
   :header-rows: 1

   * - VOCM pin
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - DC gain to the output common mode
     - 0.9981
     - 0.9958
     - 0.9946
     - 0.9988
   * - -3 dB bandwidth (MHz)
     - 3.84
     - 3.49
     - 2.83
     - 5.33
   * - Peak above DC (dB)
     - 0.82
     - 0.57
     - 0.79
     - 0.87
   * - Overshoot of a 100 mV step (mV)
     - 9.5
     - 6.5
     - 9.0
     - 10.2
   * - Settling of a 100 mV step to 1 mV (us)
     - 1.29
     - 1.70
     - 1.48
     - 1.02

The DC gain is that of the step (benches/vocm.sp, extracted), and the small-signal gain at 10 Hz is the
row vocm_gain. The pin drives 5.8 pF into the common-mode sense node and no DC current. The start-up
and release figures are taken with VOCM driven from an ideal source. CG couples the sense node to the
pin, so a resistive source is kicked whenever the output common mode moves, and the outputs follow it
back at its own time constant. With a divider of 10 kOhm and 2 nF at ss_cold, both outputs take longer
than 10 us to come within 1 mV after a release or a supply ramp, so drive VOCM from a buffer.

Frequency response and stability
--------------------------------

The closed-loop response and the loop gains come from the ac and stb benches at the four corners
(extracted). Both margins are least at ff_cold, 68.3 degrees in the common-mode loop and 72.1 degrees in
the differential loop, and the loop gain at 1 MHz is at least 25.5 dB (ss_hot). At the crossings of the
ranges (``make crossings``, doc/crossings.rst) the common-mode margin is at least 67.7 degrees and the
differential one at least 70.7 degrees. The curves below were drawn by ``make plots`` before the
common-mode feedback was revised (one tail node, the lag tied to VOCM and the lead capacitors), so the
common-mode loop gain they show is the earlier one. They were not drawn again for this release.

.. image:: images/closed_loop.png

.. image:: images/loop_gain.png

Step response
-------------

A full-scale step slews at 11.3 V/us to 14.1 V/us in both directions, since each direction moves one
output up and the other down. While it slews, the first stage sources 100 uA but sinks about 255 uA, so
the output common mode moves by up to 230 mV (ff_cold) and returns within the settling time of at most
247 ns (rows slew_rise, slew_fall, cm_kick and settling, extracted). The curves come from ``make plots``
of the earlier core, like those above.

A full-scale sine of 1 V peak differential needs a slew rate of 2 pi f times 1 V, so the output
becomes slew-limited above the full-power bandwidth f = SR / (2 pi 1 V). With the slew rates of the step
bench this is 1.80 MHz at ss_hot, 1.96 MHz at ss_cold, 2.01 MHz at tt and 2.24 MHz at ff_cold.

.. image:: images/step_response.png

Power-down
----------

PD high clamps every bias line to its rail and stops the OTA and the common-mode feedback. The tail, the
folding nodes and the inner nodes of the error amplifier are clamped to AVSS, so no node rests on
leakage. The outputs then float on the feedback network, and the supply current is the 10 uA of IREF,
which the VBN clamp takes to AVSS, so IREF rests at 17 mV to 27 mV (rows ipd and iref_pd, extracted, at
most 10.004 uA at ss_hot, 105 C). After PD is released, both outputs are within 1 mV of their final
values in at most 6.65 us (ss_cold, row startup, extracted), which also covers a supply ramp with the
source ramping with it and outputs preset to either rail while the driver is enabled. Outputs held at
a rail through power-down and let go at the release take longer than this at ss_cold. The common mode
sets the time, since its sense node recovers through the sense resistors and CS.

The tail and output sources take their gate from a bias line of their own (VBPT), and VBPS runs at four
times the reference current so that the bias settles with VBP. With 0.45 V of differential input held
at the pins, the differential output settles to 0.24 mV within 1.27 us (ff_cold) to 1.63 us (ss_hot) of
the PD edge (row release_settle, extracted). These times are taken with IREF from an ideal current
source. IREF is charged from about 20 mV by its own 10 uA after release, so capacitance on the pin
lengthens every release time, and with 10 pF on IREF at ss_hot the differential output is not within
0.24 mV 2.72 us after the PD edge. Each output alone takes 3.5 us (ff_cold), 4.4 us (tt), 5.0 us
(ss_hot) and 6.9 us (ss_cold), the time in which the common mode settles. On the way the output common
mode leaves VOCM by 1.03 V to 1.13 V, far more than the 0.3 V of row release_cm. Three orderings of the
release were tried, recorded in doc/attempts, and none held it, so the row stands as out of reach. The
outputs start from the source common mode, at which they float in power-down, so where the source common
mode differs from VOCM they start that far from VOCM. While the driver wakes at 3.6 V, the folding sinks,
the TAIL and F1/F2 clamps, M7/M8 and M13/M14 exceed 3.3 V for under 1 us, beyond their steady power-down
exceptions (doc/stress.rst).

A source that is present before AVDD drives current through the feedback network and the output
devices' drain junctions into the unpowered supply: 0.27 mA to 0.36 mA for both inputs at a source
common mode of 1.0 V and 0.72 mA to 0.91 mA at 1.8 V (``signoff sim`` of benches/supply_order.sp,
extracted, at the four corners). The driver then starts normally once its supply is up. A source that
ramps with the supply drives none.

Layout
------

gopeli_core, the OTA with its common-mode feedback, is 68,672 um2 (``gopeli_core.area_um2`` of
``signoff run signoff/gopeli_core.toml``), with zero DRC errors and an LVS match. The input pair is a
common centroid in two rows with dummies and its own well ring, and the folding sinks with the CMFB
diodes lie in two crossed common-centroid rows. The Miller capacitors sit over the NMOS rows. Every
route above 0.2 mA is sized for twice its peak current against the kit's current-density table. The
bias generator and the gain network are not drawn yet.

.. image:: images/gopeli_core_layout.png

Application notes
-----------------

Drive the converter's sampling capacitor through a small series resistor per side and a differential
capacitor across the converter's inputs, so that the kickback charge of each sample is taken from that
capacitor rather than from the driver. The driver is stable with 10 pF from each output to AVSS and
10 kOhm across the outputs, and the filter's capacitance counts toward that load. Set VOCM to the
converter's input common mode, 1.5 V for a 3.0 V reference.
The testbenches load each output with 10 pF to AVSS, and a larger filter capacitance needs its own
check of the margins.

A 12-bit conversion needs the output within 0.5 LSB (0.24 mV for 2 Vppd) at the end of acquisition.
The driver settles a full-scale step to that band in at most 350 ns. The external filter adds its own
settling of ln(8192), about 9 time constants, which the acquisition time must also hold. Its
dynamic range of at least 88 dB keeps its noise 14 dB under the converter's quantization noise of
74 dB.

Keep the source common mode between 1.0 V and 1.8 V. Outside that range the output stage runs out of
sourcing current or the input pair out of headroom. With IREF from an ideal current source and no
capacitance on the pin, release PD at least 2.72 us before the first conversion.
