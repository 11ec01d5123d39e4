Design review
=============

The plan of the driver was reviewed before design work by readers who had no part in it and who worked
concrete cases through it by hand. A second reading of the plan added R12. After the first build its
netlists, operating points and waveforms were read and simulated again at the corners (R13 to R19), and
one more reader took the revised plan by hand (R20 to R24). The released driver was then read and
simulated at the corners on its extracted core, power-down operating points and output routes included
(R25 to R33 and R36). The revised core was then read at the conditions that its datasheet states, over
the VOCM and source common-mode ranges, through a PD release and on its layout script (R41 to R47). One more reader, who had no part in the
change, then took the changed plan of the common-mode feedback and the bias line VBPT by hand (R51 to
R55). Each
finding below gives the failing case, its severity, the fix, and the bench, row or run of this project
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - At a source common mode of 0 V each output sources 0.49 mA of DC into the network plus 0.35 mA
       of signal against 0.8 mA from M13/M14, so the output clips at 20 kHz.
     - Source common mode limited to 1.0 V to 1.8 V. M13/M14 carry 1.1 mA each.
     - Row thd at every corner, and thd at Vicm = 1.0 V and 1.8 V at every corner in ``make crossings``
       (doc/crossings.rst). The least M11/M12 current over the 2 Vppd cycle at Vicm = 1.0 V to 1.8 V
       is ``drive_min_ua`` of the headroom bench in signoff/gopeli_schematic.toml, since extraction
       renumbers the devices.
   * - R2
     - high
     - The DC current in rppd units 2 um wide adds up to 25 nV/rtHz of resistor flicker noise at the
       source.
     - Gain units 10 um wide. The noise bench prints the rppd flicker share.
     - Row noise at every corner, with ``rppd_flicker_nv``. ``make crossings`` runs noise at
       Vicm = 1.0 V, 1.5 V and 1.8 V at tt and ss_hot.
   * - R3
     - high
     - The phase-margin budget summed to 48 degrees at ff_cold and counted 5 pF per half circuit where
       the load puts 10 pF.
     - Margin budgeted at ff_cold with 10 pF per side. Rz sized for the output pole.
     - Row pm_dm at every corner. The stb bench loads each output with 10 pF to AVSS and 10 kOhm across.
   * - R4
     - high
     - With the sense resistors tied to VOP/VON inside the core, no probe can open the common-mode loop.
     - Separate core ports VSP/VSN, joined to the outputs in gopeli.
     - Row pm_cm at every corner. The stb bench prints the common-mode crossover and its loop gain at
       1 kHz (``fc_cm_mhz``, ``t_cm_lf_db``).
   * - R5
     - high
     - At ss_cold and Vicm = 1.8 V, outputs at AVDD starve the tail, and the VBN share of the sinks
       holds both outputs at AVDD.
     - 80 % of each sink on VCMC, input headroom at Vicm = 1.8 V, start-up from every state.
     - Row startup at every corner: PD release, supply ramp and both outputs preset at each rail, at
       Vicm = 1.0 V and 1.8 V.
   * - R6
     - high
     - One gate line for the tail and the top sources forces either a triode tail or no room for the
       first-stage output.
     - M9/M10 on their own line VBPS. Headroom checked hot and cold.
     - Row headroom of signoff/gopeli_schematic.toml, now over transients (R14). The listing of the
       tightest devices of each run is its post.log, for example
       build/signoff/gopeli_schematic/spec/headroom/ss_hot/post.log.
   * - R7
     - medium
     - Input devices sized for flicker put a pole near the crossover through Rin and Rf.
     - Cf across each Rf.
     - Rows noise and pm_dm at every corner on the extracted core.
   * - R8
     - medium
     - With A2 of 10 to 20, the loaded GBW at ss_hot falls below its budget.
     - GBW reached through gm1, Cc about 16 pF.
     - Project row gbw at every corner (see R15).
   * - R9
     - medium
     - The offset budget left out the factor 1.52 to the driver input and the rppd ratio mismatch.
     - Offset referred to the driver input, 30 fixed seeds.
     - Row offset, 30 seeds at tt on the extracted core. ``make crossings`` runs it at Vicm = 1.0 V.
   * - R10
     - medium
     - At 3.6 V the PD inverter and the clamps see 3.6 V on their gates.
     - L of at least 0.6 um on every switch, exceptions listed in the datasheet.
     - Project row stress in signoff/gopeli_schematic.toml: the listing over ff_cold transients with PD
       toggled and a 2 times overdrive counts every device above 3.3 V that is not a listed exception.
       The exceptions stand in the datasheet's absolute ratings, and doc/stress.rst holds the listing.
   * - R11
     - medium
     - A power-down that opens the IREF path forces 10 uA into an open pin.
     - IREF stays on its diode and the VBN clamp sinks it.
     - The iq bench prints ``v_iref_pd`` at every corner, and a project row holds it within the rails.
   * - R12
     - high
     - The startup row timed settling to the outputs' own final values, so a circuit latched with both
       outputs at AVDD at ss_cold and Vicm = 1.8 V settled at once and passed.
     - The startup bench fails any case whose final common mode is more than 10 mV from VOCM or whose
       final differential output is more than 10 mV from twice its input.
     - Row startup. Its latch check was run on a planted copy and failed as it should
       (doc/design_notes.rst).
   * - R13
     - high
     - Noise at 10 kHz is 11.88 nV/rtHz at ss_hot with Vicm = 1.0 V, 1 % under the limit, because the
       kit's flicker coefficient is 6 to 40 times the one of the first budget.
     - Tail up 25 % to 640 uA, input pair at L = 0.8 um with its gate area held, sinks widened for the
       extra current. The budget is redone from the kit's own figures in doc/design_notes.rst.
     - Row noise at every corner, and noise at Vicm = 1.0 V, 1.5 V and 1.8 V in ``make crossings``,
       held to at most 11.4 nV/rtHz in doc/design_notes.rst.
   * - R14
     - high
     - The headroom row read the operating point only. Over a 2 Vppd swing M5/M6 kept 31 mV at ss_hot
       and went 61 mV into triode at ff, 3.0 V and 105 C.
     - Headroom taken as the least Vds - Vdsat of every conducting device over 2 Vppd transients at
       20 kHz and 1 MHz. M11/M12 narrowed to 16 um and the VBPC diode widened to 2 um.
     - Row headroom of signoff/gopeli_schematic.toml at every corner and at the three crossings
       (ff at 3.0 V and 105 C, ss with bcs passives, ff with wcs passives), at least 50 mV.
   * - R15
     - medium
     - Loaded GBW was 26 MHz at ss_hot and the loop gain at 1 MHz 19 to 23 dB.
     - gm1 raised with the tail and the shorter pair, Cc cut to 11.1 pF, Rz raised to about 2 kOhm and
       Cf to 1.9 pF to hold the margins.
     - Project rows loop_gain_1m (at least 24 dB) and gbw (at least 30 MHz) at every corner, with
       pm_dm and pm_cm.
   * - R16
     - medium
     - The CMFB error amplifier takes 408 uA against 40 uA in the first budget.
     - Its current is kept, since pm_cm needs it, and the supply current at tt stays under 3.6 mA.
     - Row iq at tt and row pm_cm at every corner.
   * - R17
     - medium
     - The first stage slews +100/-255 uA, so a 1 V step overshoots by 15 % and kicks the output
       common mode by about 80 mV.
     - Recorded and stated in the datasheet.
     - The step bench at every corner prints the slew rate both ways, the overshoot, the output
       common-mode kick and the settling to 0.24 mV, and project row settling holds the datasheet's
       maximum of 350 ns.
   * - R18
     - medium
     - The PD inverter sees 3.6 V on its gates in normal operation, and M7/M8 and MB1, MB3, MB5 and MB7
       see 3.6 V from drain to source in power-down.
     - Listed as exceptions in the datasheet.
     - Project row stress at ff_cold, over normal operation, power-down and the 5 us after each PD
       edge (see R10).
   * - R19
     - medium
     - The core was estimated at 55,000 to 75,000 um2 against 60,000 um2, with 23,000 um2 of MIM.
     - Cc drawn over the sinks and top sources.
     - The drawn area, ``gopeli_core.area_um2`` of the lvs check in signoff/gopeli_core.toml.
   * - R20
     - high
     - The first noise route, twice the sink gate area and the CMFB cut to 150 uA, moves the VCMC pole
       from about 16 MHz to about 4 MHz by hand estimate.
     - CMFB current kept, no gate area added at VCMC. The sinks were widened only in proportion to
       their current, at the same length.
     - Row pm_cm at every corner, ff_cold and ss_cold included, after the resize.
   * - R21
     - high
     - Every bench included spice/gopeli_core.spice, so with the drawn core listed the deck would hold
       two definitions of gopeli_core and run the schematic while labelled extracted.
     - Benches in signoff/gopeli.toml include spice/gopeli.spice alone, and the core's netlist comes
       from sign-off. Probes by instance name moved to signoff/gopeli_schematic.toml.
     - signoff's run notes no longer list gopeli_core as simulated from its schematic.
   * - R22
     - medium
     - A 1.5 times larger input pair raises Cin from about 11 pF to 16.5 pF, and the Cf that cancels it
       puts a pole of its own near 9 MHz, close to the 8 MHz bandwidth row at ss_hot.
     - Pair gate area held at 4,800 um2 per side.
     - Row bandwidth at every corner on the extracted core.
   * - R23
     - medium
     - The integrator's low-pass case holds over the whole band only, so a wrong upper edge escapes it,
       and a fit over 10 Hz to 100 MHz reads the band 6 to 11 % high. Dynamic range against 0.3536 Vrms
       with source-referred noise is 0.42 dB low.
     - Bands stated with each figure, a flat-noise case added, fit over 1 kHz to 1 MHz, dynamic range
       from the output full scale over the output noise.
     - tests/test_model.py (the four known answers, a reversed band, a band outside the data, a
       missing and a garbled file) and row model_noise at tt, from the model bench.
   * - R24
     - medium
     - The model's THD law misses the input pair's HD3, which grows as f^3 and is about -72 dBc at
       1 MHz and ss_hot.
     - Input-pair term added, with Veff from the operating point.
     - ``make model-compare``, recorded in doc/model_compare.rst: the model against transistor runs
       at 200 kHz and 1 MHz, at tt and ss_hot.
   * - R25
     - high
     - Each output device's 1.13 mA of drain current passed one Via1 and one Via2 per stub (0.57 mA
       per via) and two Via3 at the trunk, against the kit's 0.4 mA per via at 105 C.
     - Every route above 0.2 mA drawn with wires and via arrays sized against the kit's
       current-density table (SG13G2 process specification, current density section).
     - The route table in doc/design_notes.rst (Current density of the core's routes), with the
       current, width, via count, the kit's limit and the resistance of each route.
   * - R26
     - high
     - With PD high at 3.6 V, TAIL, F1 and F2 had no DC path and rose to 3.58 V through leakage, so
       the sinks and M5/M6 held 3.58 V unlisted and the operating point fell back to a transient.
     - PD-gated NMOS clamps MC5, MC6 and MC7 from TAIL, F1 and F2 to AVSS.
     - The stress listing on a settled power-down at 3.6 V at -40 C and 105 C (doc/stress.rst), row
       ipd at every corner, and no transient operating point in function, iq and step.
   * - R27
     - medium
     - The output noise over the driver's own bandwidth gives about 75 dB against full scale, which a
       SAR converter folds into its band.
     - Open: the model's integration through the application's RC filter comes with the second gain.
     - Listed in signoff/pending.
   * - R28
     - medium
     - The swapped CMFB error pair was caught only by LVS, because the extraction did not contain the
       slip. Swapped in both views it fails function, vocm, iq and stb.
     - The fault planted in both the schematic and the layout script
       (tests/faults/cmfb_pair_swapped_both.patch).
     - [[fault]] in signoff/gopeli.toml with fails = "spec:vocm".
   * - R29
     - medium
     - The VCMC diode ran at 1.3 V to 1.55 V from drain to source against the sinks' 0.65 V to 0.9 V,
       so the error pair held an imbalance that RD turned into output common-mode error.
     - NMOS cascodes ME5/ME6 hold the diodes at the folding node's voltage, and ME3/ME4 are sized for
       the error amplifier's tail current, so RD sets the common-mode margin alone.
     - Rows vocm and pm_cm at every corner. ``make crossings`` at the crossings.
   * - R30
     - medium
     - loop_gain_1m was 24.48 dB at ss_hot against 24 dB, 0.48 dB of margin.
     - Wider output devices raise the output pole, so Cc keeps more of the crossover.
     - Row loop_gain_1m at every corner, with 25 dB as the design target.
   * - R31
     - low
     - Capacitance-only extraction does not simulate IR drop on the output and supply routes.
     - Extraction kept. The routes are sized by R25 and their resistance is computed from the drawn
       geometry.
     - The R25 route table.
   * - R32
     - low
     - The offset sigma is 0.20 mV on the extracted core against 0.77 mV on the schematic, because the
       kit's width and length mismatch terms are not area-scaled and the extraction splits the pair
       into 120 devices.
     - The datasheet quotes the schematic's sigma as the conservative figure beside the extracted one.
     - Row offset on the extracted core, and the offset bench with 30 seeds on the schematic.
   * - R33
     - low
     - Six comments and design-note figures disagreed with the circuit, and the datasheet heading
       named 5 pF where the benches load 10 pF from each output to AVSS.
     - Comments and notes corrected from an operating-point listing, and the load stated as the
       benches apply it.
     - ``make oppoints`` (doc/operating_points.rst) at tt, ss_hot and ff_cold.
   * - R36
     - medium
     - A TAIL clamp to AVDD would turn the input pair on into the F1/F2 clamps (0.1 mA to 0.45 mA),
       and a TAIL left open is set by leakage alone.
     - TAIL, F1 and F2 clamped to AVSS. M0's 3.6 V in power-down is a listed exception beside M7/M8.
     - As R26, and row ipd at every corner.
   * - R41
     - high
     - The output common-mode error was -4.2 mV at ss_hot with VOCM = Vicm = 1.5 V, where row vocm reads
       it, but -17.3 mV at VOCM = 1.65 V with Vicm = 1.0 V, and mismatch added 2 mV to 4 mV.
     - The error amplifier's DC gain raised: one tail node, no degeneration, a 400/1 um pair. The
       common-mode margin held by a lag on the sense node and a lead from the outputs to the tail gates.
     - Rows vocm_range (VOCM 1.35 V and 1.65 V, Vicm 1.0 V and 1.8 V, every corner) and
       vocm_range_mismatch (30 seeds at tt, VOCM 1.65 V, Vicm 1.0 V), benches/cm.sp.
   * - R42
     - medium
     - VOCM reached the output common mode with a DC gain of 0.964 at ss_hot while stb printed 68 dB of
       common-mode loop gain.
     - Cause found and removed: the tail halves' output conductance over the degenerated pair's 0.16 mS,
       which only ME1's half passed into VCMC. The design notes give the runs.
     - Row vocm_gain (at least 0.99) at every corner, with the pin's bandwidth and step settling, from
       benches/vocm.sp.
   * - R43
     - high
     - On PD release the output common mode rose to 2.5 V to 2.95 V, TAIL and F1 reached 3.55 V at
       ff_cold, and each side settled in 2.8 us to 3.1 us.
     - The tail and output sources moved to a bias line of their own (VBPT), and VBPS runs at four times
       its current so that the bias settles with VBP. Three orderings of the release were tried and none
       held the common mode within 0.3 V; they stand with row release_cm as out of reach.
     - Rows release_cm (pending, out_of_reach) and release_settle at every corner, benches/release.sp.
       The stress listing covers the release at 3.6 V, -40 C and 105 C.
   * - R44
     - medium
     - stb reached every operating point at ss_hot through ngspice's transient fallback, and offset,
       distortion and headroom did at some corners, which no project document listed.
     - stb and the CMFB's inner nodes take the driver's starting values (benches/start_values.inc).
     - The notes of the whole ``signoff run --release`` of each configuration, which name no bench on
       the fallback.
   * - R45
     - medium
     - M3A/M4A kept 56.3 mV over a 1 MHz swing at ff, 3.0 V, 105 C with rppd at its low corner, and the
       crossing ran at typical rppd only.
     - The crossing runs at both resistor corners. The margin holds the 50 mV row, so the VBNC foot
       kept its rppd.
     - Row headroom at ff_hot_low_bcs and ff_hot_low_wcs in signoff/gopeli_schematic.toml.
   * - R46
     - medium
     - The layout script slid stubs until they stopped colliding and assigned channel tracks, and it
       dropped gate pads unevenly between the halves.
     - layout/gopeli_core.py places every device and wire by coordinates from tables, both halves from
       one loop with the same gate pads, and raises an error on a collision instead of moving anything.
     - DRC, LVS and dc_gain in signoff/gopeli_core.toml, layout/rules.py, and every row of
       signoff/gopeli.toml on the new extraction.
   * - R47
     - low
     - The operating-point listing did not say which netlists it lists, three comments and notes
       disagreed with it, row vocm read 0.198 mV at ss_cold as a unit slip in ``signoff sim``, and the
       startup bench drove current into the unpowered supply.
     - The listing names its netlists, the comments and notes are corrected, the function bench
       declares vocm_error_mv as printed, and the startup bench ramps the inputs with the supply and
       reports the input-before-supply current apart.
     - ``make oppoints`` (doc/operating_points.rst), the function and startup benches.
   * - R51
     - high
     - With M0 and M13/M14 on one delayed VBPT, the sinks (412 uA a side) exceed the pair and top
       current (100 + 312 alpha uA) while the tail ramps, so X1/X2 stay at AVSS and the outputs rise
       about 1.3 V before the lagged loop moves X (hand model at ss_cold and ff_cold).
     - No ordering tried held 0.3 V (R43). The datasheet states the excursion.
     - Row release_cm with its three attempts (out_of_reach).
   * - R52
     - medium
     - A VBPT driven from VBP through a resistor discharges the gate charge of M0/M13/M14 (4 pC to
       5.5 pC) into VBP, whose diode keeps 6 uA of its 20 uA, so the CMFB tails and MB7 drop to 30 %
       just when they must settle.
     - VBPT has a mirror and diode of its own (MB1T/MB2T) with its own PD clamp, and no resistor from
       VBP.
     - Rows release_settle and pm_cm at every corner.
   * - R53
     - medium
     - VOCM enters at ME2 without the lag, so the loop returns the lag's inverse to the pin: a gain of
       6.2 at 1 MHz by hand, +14.2 dB at 0.89 MHz and 295 mV of overshoot on a 100 mV step at ss_hot
       in simulation.
     - The lag capacitor CG returns to VOCM rather than AVSS, so VOCM reaches the sense node as the
       outputs do. A copy of the lag in front of ME2 also flattened the pin but slowed start-up to
       9.8 us, and was dropped.
     - Row vocm_peak (at most 1 dB) and row startup at every corner, with the step's overshoot in
       benches/vocm.sp.
   * - R54
     - medium
     - In power-down the outputs float at the source common mode, so with Vicm = 1.0 V and VOCM =
       1.65 V the release starts 0.65 V from VOCM and no 0.3 V bound can hold.
     - The release rows are taken at Vicm = VOCM, and the datasheet states that the outputs start
       from the source common mode.
     - benches/release.sp at every corner.
   * - R55
     - low
     - The design notes put the common-mode crossover below the VCMC pole (4.2 MHz), where it lies at
       4 MHz to 6 MHz, and without the lead capacitors the margin is 39 to 46 degrees.
     - The note corrected. The margin rests on the lead capacitors, whose node VBP is kept small.
     - Row pm_cm at every corner and ``make crossings``.
   * - R56
     - low
     - Start-up, release and THD figures hold only with ideal VOCM and IREF sources, outputs let go
       while enabled, and VOCM 1.5 V.
     - The datasheet and README state these conditions.
     - None: no row measures these cases.

The reader of R51 to R55 also worked these cases by hand and found them sound: the differential loop's
load (-0.19 pF a side, so pm_dm keeps its value), the output common-mode error from mismatch (about
1.0 mV sigma, of which 0.9 mV from the tail, top-source and VBN mirrors), the CMFB tail's room at VOCM =
1.65 V and 3.0 V (55 mV to 120 mV, now also row headroom_vocm), TAIL and the folding nodes while VBPT
lags (no stress beyond the power-down state), VBP's noise and VBNC under the lead capacitors, VBPT's
supply rejection, and the common-mode kick of a differential step (55 mV).
