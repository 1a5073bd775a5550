Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it, the first cut of the leaf blocks was reviewed again after it was
simulated with an ideal regulator in place of the OTA, and the whole circuit
was reviewed once more with its crossings, a second wake, VDDD lost while
running, further mismatch seeds and IREF moved by 3%, and again once every
row of the specification was met. Each finding is listed
below with the case that fails, how serious it is, what was changed, and the
test or run that covers it. The status column gives the state of the design
in this repository and names the run that shows it; "extracted sink and OTA"
means the two drawn blocks were simulated from their extracted netlists and
the rest from schematics.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - Code 63 with OUT at 2.5 V: impact ionisation in a single cascode (M2)
       with 2.4 V across it bypasses M1 and drops the output resistance to
       about 100 kOhm. At OUT = 3.6 V in power-down M2 would exceed 3.3 V.
     - blocker
     - Shield cascode M3 with its gate at VCAS (about 1.9 V, kept in
       power-down), so M2 keeps under 1.4 V.
     - output bench swept to 3.6 V (output_resistance row, m2_vds_max and
       m3_vds_max); supply bench prints the largest M2 and M3 drain-source
       voltage in power-down with OUT at VLD
     - holds: Rout at least 1.68 MOhm from 0.6 to 2.5 V (output, fast_hot, extracted sink and OTA); largest M2 drain-source voltage 0.88 V active, 1.06 V in power-down with OUT at VLD (output and supply benches, extracted sink and OTA)
   * - R2
     - First wake after reset with a slow VLOW filter (10 uA into 10 kOhm,
       20 pF) takes about 1 us.
     - blocker
     - VLOW is 100 uA into 1 kOhm of rppd with 18 pF (tau 18 ns) and is not
       held in power-down.
     - burst bench from reset in power-down with no initial conditions
       (wake_time row)
     - holds: wake 140.7 to 160.3 ns from reset with no initial conditions (burst, every corner, extracted sink and OTA)
   * - R3
     - Low codes compressed at slow_cold by the mobility's Coulomb term when
       the code-0 overdrive equals VLOW.
     - blocker
     - 17 pedestal units give about 0.3 V of code-0 overdrive.
     - sinksweep bench, the project's row low_code_step (step of codes 0 to
       1 at least 0.9 of the step of codes 31 to 32); ``make sink-sweep``;
       inl row
     - holds, see R12
   * - R4
     - Full scale follows beta of M1 over temperature and process, up to
       7.7 mA at slow_cold and down to 4.6 mA at fast_hot.
     - major
     - VLOW comes from a constant-gm core of the same hv nMOS, so it scales as
       1/beta.
     - burst bench fs_ma at every corner (function_corners), startup bench
     - superseded by R22: VLOW now comes from a replica of M1, and full scale is 5.38, 6.05 and 6.85 mA at slow_cold, tt and fast_hot (burst, extracted sink and OTA)
   * - R5
     - Mirror gate lines clamped in power-down recharge slowly at every wake.
     - major
     - Branches open in series, gate lines stay biased by a trickle.
     - burst bench at slow_cold (wake_time), supply bench at fast_hot
     - holds for the wake (160.3 ns at slow_cold, burst, extracted sink and OTA); power-down current 4.22 uA (supply, fast_hot, extracted sink and OTA)
   * - R6
     - At EN_OTA the drain floats above VLOW with M1 off, so the OTA drives
       VPASS to its floor and slews back.
     - minor
     - Keep-alive of about 50 uA on DRAIN during the OTA step.
     - burst bench wake_ns and overshoot_pct at every corner
     - holds: overshoot at most 2.43% (burst, slow_cold, extracted sink and OTA); the keep-alive parks VPASS near 0.42 V, and the slew from there to about 1.1 V is the largest part of the wake (R21)
   * - R7
     - DNL of the 20-sample run exceeds 0.7 LSB with 21% probability at a
       unit sigma of 3.5%.
     - major
     - Unit cell of 3.5 um2 for 2% sigma, each unit its own instance.
     - dnl row, 20 fixed-seed samples
     - holds: worst DNL 0.324 LSB over the 20 samples (linearity, tt, extracted sink and OTA)
   * - R8
     - A clocked 15 us start-up transient costs about 10 minutes a corner.
     - major
     - Start-up ramps with CLK still and RST_N low, then at most 2 us
       clocked; burst at most 3 us.
     - CI prints the time of the whole signoff run
     - missed: CI took 42 min 19 s on 8 cores (printed by .ci/run; 47 min 47 s on the run before), the whole signoff run of signoff/tautbias.toml 40 min 31 s beside the crossings (17 min 31 s); most of it is the 23 linearity runs with the drawn sink's 152 extracted devices and the model's linearity pass at each corner. A hold of 100 ns a code instead of 200 ns moved the INL at slow_cold from 0.56 to 0.64 LSB with 0.13 LSB between the passes (linearity, slow_cold, extracted sink and OTA), so it was not taken
   * - R9
     - Output noise at code 63 of 2.2 to 3.6 uA rms against the 1.2 uA
       stretch row.
     - major (stretch)
     - Noise budget term by term, VLOW filter of 18 pF.
     - model bench noise_ua_rms, a .noise estimate at code 63, with its breakdown by block
     - missed (stretch row): 6.19, 6.00 and 6.25 uA rms at tt, slow_cold and fast_hot (model bench, extracted sink and OTA); the OTA gives 4.1 to 4.4 uA, bias 3.1 to 3.5, VLOW 1.9 to 2.4 and the DAC 1.3 to 1.5. The 18 pF VLOW filter was not built, because VLOW must settle within 1% by EN_DRIVE (R21) and VLOW is not the largest term (doc/design_notes.rst)
   * - R10
     - String settling at wcs resistance and 2.9 pF takes 80 ns, not 60.
     - minor
     - Wake budget re-tallied to 161 ns, step counts from a slow_cold
       transient.
     - burst bench at slow_cold
     - holds: wake 160.3 ns at slow_cold (burst, extracted sink and OTA)

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R11
     - INL over corners: the sink's curvature changes sign between slow_cold
       and fast_hot, and the DAC loses 3.9% of its step at 3.0 V for lack of
       headroom under VSINK = 2.37 V.
     - major
     - Lower the VSINK range and make the linearizer onsets follow the
       threshold.
     - inl row at every corner
     - holds, aim partly missed: VSINK at code 63 is 2.11 V at slow_cold, so the unit cells and the IOFF mirror keep 0.89 V at 3.0 V (loop bench operating point, schematic). The M1 group, the tap fractions and the pedestal were fitted to the device sweeps of the three corners and five crossings together. INL 0.42, 0.56 and 0.33 LSB at tt, slow_cold and fast_hot (linearity, extracted sink and OTA) and 0.30 to 0.61 LSB at the crossings (schematic); the aim of 0.5 LSB is missed at slow_cold, fast_cold_3v6 and slow_cold_bcs, where a positive bow near code 46 remains
   * - R12
     - The code 0 to 1 step is 0.85 to 0.88 of the mid-range step.
     - major
     - More code-0 overdrive or a linearizer with its onset at low codes.
     - sinksweep bench (low_code_step row) at every corner
     - holds: 21 pedestal units and the refitted linearizers give a step ratio of 0.928, 0.911 and 0.920 at tt, slow_cold and fast_hot (sinksweep, extracted sink)
   * - R13
     - The DAC bias line sits 250 mV off its running value in power-down and
       settles with a 27 ns tail at every wake.
     - major
     - Hold the line at its running voltage through power-down.
     - burst bench prints bias_line_err_mv at EN_DRIVE
     - holds: the DAC master is twelve unit cells at 40 uA with a long kept device that carries the trickle at the running density, and the IREF mirrors are 1 um long; the line is within 1.7 mV of its settled value at EN_DRIVE (burst, every corner, extracted sink and OTA)
   * - R14
     - VLOW overshoots by 23% at every wake because the start-up pulls the
       mirror gate hard.
     - major
     - A weak start-up device (1/8 um) that can never hold the mirror gate
       down, and VLOW within 0.5% before EN_DRIVE.
     - burst bench prints vlow_err_mv at EN_DRIVE
     - holds in part: the constant-gm core and its start-up are gone (R22); VLOW at EN_DRIVE is within 0.33, 1.12 and 1.44 mV of its settled value (0.3%, 1.2% and 2.0%) at fast_hot, tt and slow_cold (burst, extracted sink and OTA), and within 0.9% on the schematics. The rest follows the DAC line's last 1.5 mV
   * - R15
     - A 64-point operating-point sweep at slow_cold converged at two codes
       to a second state with 7.9 mA.
     - major
     - The linearity sweep follows the physical state and fails on a point
       that breaks from its neighbours.
     - linearity bench, broken-point test case in tests/
     - holds for the sweep: codes are stepped in a transient, and the measurement fails on a point that breaks from its neighbours or on passes that disagree (tests/test_linearity.py); the up and down passes agree within 0.003 LSB at every corner (linearity, schematic). The second state was reproduced on the first-cut cells at slow_cold: the strong start-up device of offset held its mirror gate at 0.34 V, so the core never turned the start-up off and VSINK rose to 2.82 V. The offset core is now biased from the unit-cell line with a follower, not self-biased, so it has one state and needs no start-up
   * - R16
     - Ground metal inside the regulated 100 mV: with VLOW referred to the
       common ground, 1 Ohm between M1's source and the pad takes 6 mV at
       6 mA (full scale 5.66 mA, bow of 0.76 LSB at tt).
     - blocker
     - The VLOW resistor and the DAC string foot return to SSENSE, a Kelvin
       tap at M1's source. The source bus leaves the sink through its own
       port SOURCE, and its metal is a resistor in cells/tautbias.sp
       (parameter rsource).
     - the project's rows source_metal_inl and source_metal_fs (linearity
       bench with rsource = 1 Ohm at tt)
     - holds: with 1 Ohm of source metal, INL 0.41 LSB and full scale 6.04 mA (linearity, tt, extracted sink and OTA); the drawn source bus is 0.318 Ohm and the drain and output buses 1.136 Ohm (printed by layout/core.py, simulated in cells/tautbias.sp); the planted fault that returns the VLOW replica to ground is caught by source_metal_fs
   * - R17
     - M2 loads VPASS with about 1.05 pF, twice the plan's estimate.
     - major
     - The OTA output stage is sized for the real load.
     - loop bench at codes 1, 32 and 63 at every corner (phase_margin)
     - holds: phase margin 62.2 to 73.0 degrees at codes 1, 32 and 63 at every corner (loop, extracted sink and OTA)

Findings on the whole circuit
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R18
     - READY rises before the current has settled (about 149 ns against a
       wake of up to 182 ns).
     - major
     - READY is counted from EN_DRIVE, so its margin does not depend on the
       PD clock phase; 22 cycles, set from the slowest wake of the
       crossings.
     - burst bench saves READY and prints ready_margin_ns, the project's row
       ready_margin at every corner and crossing
     - holds: margin at least 34.2 ns (burst, slow_cold, extracted sink and OTA) and 8.4 ns (burst, slow_hot_3v0 crossing, schematic)
   * - R19
     - VDDD lost while running leaves the laser on, because every level
       shifter is a static latch.
     - blocker
     - Every shifter must fall to its power-down state without VDDD.
     - supply bench case with VDDD falling to 0 V at code 63, the project's
       row vddd_loss (at most 10 uA after 1 us)
     - holds: a VDDD detector on VDD (cells/lost.sp) pulls every shifter's latch to OUT low while VDDD is absent; 1 us after VDDD reaches 0 V the output carries 0.063 to 0.077 uA (supply, every corner, extracted sink and OTA); the detector adds 0.54 uA in power-down
   * - R20
     - INL has no room for mismatch or reference error (0.98 LSB nominal at
       slow_cold, 1.18 LSB with IREF 3% high).
     - major
     - R11's fix: lower VSINK range, linearizers fitted over the corners and
       crossings together.
     - inl row at every corner and crossing; the project's row inl_mismatch
       over the 20 samples at tt; ``make iref-error``
     - holds: nominal INL at most 0.56 LSB (slow_cold) and 0.61 LSB at the crossings; worst of the 20 mismatch samples 0.573 LSB (linearity, tt, extracted sink and OTA); at slow_cold 0.42 LSB with IREF 3% low and 0.71 LSB with IREF 3% high (``make iref-error``, extracted sink and OTA)
   * - R21
     - The wake waits for VLOW's core, which starts about 55 ns after
       release; 217 ns at slow transistors, 85 C and 3.0 V.
     - blocker
     - VLOW from a replica with no start-up, offset core with no start-up,
       DAC line held in power-down, BIAS step of four cycles.
     - burst bench wakes twice (from reset and after 1.1 us of power-down)
       and prints vlow_err_mv and bias_line_err_mv at EN_DRIVE; crossings
     - holds for the row, aim missed: wake 158.4, 160.3 and 141.1 ns at tt, slow_cold and fast_hot (burst, extracted sink and OTA) and at most 186.2 ns at the crossings (slow_hot_3v0, schematic). The aim of 150 ns is missed because the OTA slews VPASS from the keep-alive level to the full-scale level in about 50 ns after EN_DRIVE; doubling the OTA's bias broke its cascode biasing (doc/design_notes.rst)
   * - R22
     - Full scale 4.83 to 7.85 mA at the crossings: VLOW from a constant-gm
       core did not cancel the temperature slope.
     - major
     - VLOW from a replica of M1 at the full-scale gate voltage, carrying
       24 unit currents, so full scale follows IREF.
     - function rows at every corner and at the crossings (signoff/tautbias_crossings.toml, ``make crossings``)
     - holds: 5.38 to 6.85 mA at the corners (burst, extracted sink and OTA) and 5.26 to 7.06 mA at the crossings (burst, schematic); full scale over IREF varies by 3.4% over all eight cases (loop bench operating point, schematic), and the rest is IREF's own spread. The model's untrimmed full-scale error over 200 dies (stretch row) is 3.5 to 17.0% at the corners and up to 20.8% at fast_cold_3v6 (model bench)
   * - R23
     - Wake near the headroom edge takes a slow tail (211 ns at tt with OUT
       near 0.4 V).
     - minor
     - A stated limit, shown as a datasheet curve.
     - datasheet curve of wake time against settled OUT from 0.35 to 2.5 V (``make wake-vs-out``)
     - holds: 182.5 ns at a settled OUT of 0.35 V, 159.1 ns at 0.4 V and 144.1 to 158.6 ns from 0.5 to 2.5 V, with READY 12.1 ns after the wake at 0.35 V (burst, tt, extracted sink and OTA, eight laser supplies); other corners were not run (doc/datasheet.rst)
   * - R24
     - The loop bench reads only the loop gain, so a wrong operating point
       would pass.
     - minor
     - The bench prints M1's current, VSINK and SENSE minus VLOW and stops
       outside a sane range.
     - loop bench
     - holds: 1.21 to 6.85 mA, VSINK 1.06 to 2.11 V and SENSE within 0.25 mV of VLOW at codes 1, 32 and 63 (loop, every corner, extracted sink and OTA); the check stopped a first replica netlist with an open port (doc/design_notes.rst)
   * - R25
     - bias.sp had two ideal 1 kOhm resistors.
     - minor
     - rppd.
     - netlist
     - holds: both are rppd (cells/bias.sp)

Findings on the finished specification
--------------------------------------

The whole circuit was reviewed again once every row of the specification
was met, with an AC run from VDD, a fixed reference current, 16 further
mismatch seeds, further PD clock phases and the CI time. The plan that
followed was reviewed too (R36 and R37).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R26
     - Supply rejection: 0.53 to 0.57 mA/V from VDD to the output current at
       DC and 15 to 20 mA/V at 31.6 MHz (code 63, OUT at 1.5 V), so 100 mV
       of supply noise near 30 MHz moved the current by a third of full
       scale. The OTA's tail capacitor went to VDD; the pMOS references'
       ratios moved with VDD.
     - major
     - OTA rebuilt without a tail capacitor, with a 74 fF supply
       compensation; IREF enters through a common-gate pMOS whose well takes
       VDD through 1 Mohm and 2 pF; each DAC gate takes its tap through
       190 kohm, bypassed until READY.
     - psrr bench (AC from VDD, 1 kHz to 100 MHz, and a 100 mV, 10 MHz
       ripple), the project's row supply_rejection (at most 0.6 mA/V) at
       every corner; phase_margin at codes 1, 32 and 63
     - @@R26
   * - R27
     - Full scale over mismatch had a sigma of 3.6% at tt over 36 dies,
       three times the model's, because the IREF input mirror (5 um2 into
       20 um2) gave the DAC master a sigma of 3.0%. The model did not sample
       the mirror.
     - major
     - The IREF mirror is built from degenerated 4/2 um units over rppd
       (0.42% of the master current over 48 copies at tt); the model samples
       the IREF mirror, the OTA offset and the strings as well as the unit
       cells, the pMOS master, the sink groups, the offset and VLOW.
     - model bench (fs_sigma_pct) against the sigma of full scale over the
       dnl row's 20 transistor samples (linearity, tt)
     - @@R27
   * - R28
     - Output noise 6.0 to 6.25 uA rms against the 1.2 uA stretch row.
     - major (stretch)
     - Degenerated IREF mirror, gate filters, OTA rebuilt around a 155 uA
       tail; a larger VLOW capacitor tried and not taken (three attempts in
       doc/design_notes.rst).
     - model bench, output_noise (stretch) with its breakdown by block
     - @@R28
   * - R29
     - Wake at the slow_hot_3v0 crossing 186.2 ns, and 190.6 ns with PD a
       quarter cycle later, against the aim of 150 ns.
     - major
     - Gates released at EN_OTA with VPASS held at its precharge level,
       one BIAS cycle and six OTA cycles, OTA rebuilt; the burst bench
       releases PD at its worst clock phase.
     - the project's row wake_aim (at most 150 ns) at every corner and
       crossing; three attempts in doc/design_notes.rst
     - @@R29
   * - R30
     - CI took 41 minutes 16 seconds against 30; the 23 linearity runs were
       25.6 us transients.
     - major
     - Linearity from 64 operating points, each code held until stationary,
       with the level shifters' rails and the stillness checked at every
       point (a point in a second state fails); the transient kept as
       ``make linearity-tran``; faults aimed at short benches.
     - CI prints each configuration's time and its own
     - @@R30
   * - R31
     - fullscale_error reads the bench's rppd IREF generator, not the IP.
     - minor
     - A row of the project's own for full scale with a fixed 10 uA IREF
       (10 Mohm and 1 pF); fullscale_error keeps the generator.
     - fullscale bench, the project's row fixed_iref_fs (5.7 to 6.3 mA) at
       every corner
     - @@R31
   * - R32
     - Turn-off (PD to 1% of the current) took 23 to 30 ns and was not
       printed.
     - minor
     - Printed; a fast turn-off is planned with the production trim.
     - burst bench prints turnoff_ns
     - @@R32
   * - R33
     - The drawn OTA covered 24,447 um2, mostly empty.
     - minor
     - Redrawn compactly with its new sizes.
     - layout/core.py, signoff/tautbias_ota.toml (DRC, LVS, phase margin)
     - @@R33
   * - R36
     - About 120 cells start on the DAC line at EN_BIAS; behind a filter
       that kick would outlast the wake.
     - blocker
     - Every filter on a reference or gate line (the four DAC gate filters)
       is bypassed from EN_BIAS until READY, then engaged.
     - burst bench prints filter_err_mv at EN_DRIVE and engage_step_pct,
       the project's row filter_engage (at most 0.1%)
     - @@R36
   * - R37
     - The noise budget held no line for the offset and too little for the
       DAC line, whose floor is about 0.73 uA.
     - major (stretch)
     - The DAC line's share is measured in the breakdown (0.69 uA at tt);
       the offset's gate line is not filtered, so its power-down bias is
       not in question.
     - model bench breakdown by block
     - @@R37
