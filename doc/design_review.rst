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
the rest from schematics. The figures come from the runs of .ci/run on a
clean clone of commit fe6bd13, except those marked "earlier circuit", from
runs made before M2 became 1920 um and the OTA load 1.5 pF and not repeated
since.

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
     - holds: Rout at least 5.25 MOhm from 0.6 to 2.5 V (output, fast_hot, extracted sink and OTA); largest M2 drain-source voltage 0.90 V active, 0.99 V in power-down with OUT at VLD (output and supply benches, slow_cold, extracted sink and OTA)
   * - R2
     - First wake after reset with a slow VLOW filter (10 uA into 10 kOhm,
       20 pF) takes about 1 us.
     - blocker
     - VLOW is 100 uA into 1 kOhm of rppd with 18 pF (tau 18 ns) and is not
       held in power-down.
     - burst bench from reset in power-down with no initial conditions
       (wake_time row)
     - holds: wake 108.9 to 132.6 ns from reset with no initial conditions (burst, every corner, extracted sink and OTA)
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
     - superseded by R22: VLOW now comes from a replica of M1, and full scale is 5.48, 6.04 and 6.77 mA at slow_cold, tt and fast_hot (burst, extracted sink and OTA)
   * - R5
     - Mirror gate lines clamped in power-down recharge slowly at every wake.
     - major
     - Branches open in series, gate lines stay biased by a trickle.
     - burst bench at slow_cold (wake_time), supply bench at fast_hot
     - holds for the wake (132.6 ns at fast_hot, burst, extracted sink and OTA); power-down current at most 3.70 uA (supply, tt, extracted sink and OTA)
   * - R6
     - At EN_OTA the drain floats above VLOW with M1 off, so the OTA drives
       VPASS to its floor and slews back.
     - minor
     - Keep-alive of about 50 uA on DRAIN during the OTA step.
     - burst bench wake_ns and overshoot_pct at every corner
     - holds, by another fix: overshoot at most 3.59% (burst, fast_hot, extracted sink and OTA). The keep-alive is gone: the gate clamps release at EN_OTA while the precharge holds VPASS, and the loop takes over at EN_DRIVE with the gates settled (R29)
   * - R7
     - DNL of the 20-sample run exceeds 0.7 LSB with 21% probability at a
       unit sigma of 3.5%.
     - major
     - Unit cell of 3.5 um2 for 2% sigma, each unit its own instance.
     - dnl row, 20 fixed-seed samples
     - holds: worst DNL 0.221 LSB over the 20 samples (linearity, tt, sample 11, extracted sink and OTA)
   * - R8
     - A clocked 15 us start-up transient costs about 10 minutes a corner.
     - major
     - Start-up ramps with CLK still and RST_N low, then at most 2 us
       clocked; burst at most 3 us.
     - CI prints the time of the whole signoff run
     - see R30: CI took 36 min 13 s on 8 cores on a clean clone (printed by .ci/run), over the 30-minute aim
   * - R9
     - Output noise at code 63 of 2.2 to 3.6 uA rms against the 1.2 uA
       stretch row.
     - major (stretch)
     - Noise budget term by term, VLOW filter of 18 pF.
     - model bench noise_ua_rms, a .noise estimate at code 63, with its breakdown by block
     - missed (stretch row), see R28: 3.54, 3.27 and 3.82 uA rms at tt, slow_cold and fast_hot (model, extracted sink and OTA). The 18 pF VLOW filter was not built, because VLOW must recover from the OTA's start before EN_DRIVE (R29); 15 pF was tried (doc/design_notes.rst)
   * - R10
     - String settling at wcs resistance and 2.9 pF takes 80 ns, not 60.
     - minor
     - Wake budget re-tallied to 161 ns, step counts from a slow_cold
       transient.
     - burst bench at slow_cold
     - holds: wake at most 132.6 ns, at fast_hot (burst, extracted sink and OTA)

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
     - holds, aim partly missed: VSINK at code 63 is 2.11 V at slow_cold, so the unit cells and the IOFF mirror keep 0.89 V at 3.0 V (loop, slow_cold, code 63, extracted sink and OTA). The M1 group, the tap fractions and the pedestal were fitted to the device sweeps of the three corners and five crossings together. INL 0.35, 0.54 and 0.41 LSB at tt, slow_cold and fast_hot (linearity, extracted sink and OTA) and 0.33 to 0.71 LSB at the crossings (linearity, schematic); the aim of 0.5 LSB is missed at slow_cold and slow_cold_bcs, where a positive bow near code 46 remains
   * - R12
     - The code 0 to 1 step is 0.85 to 0.88 of the mid-range step.
     - major
     - More code-0 overdrive or a linearizer with its onset at low codes.
     - sinksweep bench (low_code_step row) at every corner
     - holds: 21 pedestal units, the refitted linearizers and a DAC master 4% above four IREFs give a step ratio of 0.922, 0.909 and 0.913 at tt, slow_cold and fast_hot (sinksweep, extracted sink)
   * - R13
     - The DAC bias line sits 250 mV off its running value in power-down and
       settles with a 27 ns tail at every wake.
     - major
     - Hold the line at its running voltage through power-down.
     - burst bench prints bias_line_err_mv at EN_DRIVE
     - holds: the DAC master is twelve unit cells at 40 uA with a long kept device that carries the trickle at the running density, fed from degenerated IREF mirror units whose trickles keep their line biased in power-down; the line is within 2.3 mV of its settled value at EN_DRIVE (burst, every corner, extracted sink and OTA)
   * - R14
     - VLOW overshoots by 23% at every wake because the start-up pulls the
       mirror gate hard.
     - major
     - A weak start-up device (1/8 um) that can never hold the mirror gate
       down, and VLOW within 0.5% before EN_DRIVE.
     - burst bench prints vlow_err_mv at EN_DRIVE
     - holds in part: the constant-gm core and its start-up are gone (R22). Since EN_DRIVE moved earlier (R29), VLOW is 13.2 to 19.3 mV above its settled value at the first EN_DRIVE (burst, every corner, extracted sink and OTA): the OTA's input pair kicks it when the tail starts at EN_OTA, and it settles during the wake, which this tail now limits at the slow_hot_3v0 crossing
   * - R15
     - A 64-point operating-point sweep at slow_cold converged at two codes
       to a second state with 7.9 mA.
     - major
     - The linearity sweep follows the physical state and fails on a point
       that breaks from its neighbours.
     - linearity bench, broken-point test case in tests/
     - holds for the sweep: each code is held until stationary in a transient from the previous code's state, and the measurement fails on a point that moves over the second half of its hold, breaks from its neighbours, finds a level shifter off its rail or disagrees between passes (tests/test_linearity.py); ``make linearity-tran`` steps the codes at 200 ns with both passes, and at tt its INL and DNL agree with the sweep's within 0.0001 LSB (linearity and linearity_tran, tt, extracted sink and OTA, earlier circuit). The second state was reproduced on the first-cut cells at slow_cold: the strong start-up device of offset held its mirror gate at 0.34 V, so the core never turned the start-up off and VSINK rose to 2.82 V. The offset core is now biased from the unit-cell line with a follower, not self-biased, so it has one state and needs no start-up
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
     - holds: with 1 Ohm of source metal, INL 0.34 LSB (linearity, tt) and full scale 6.04 mA (fullscale, tt), extracted sink and OTA; the drawn source bus is 0.324 Ohm and the drain and output buses 1.995 Ohm (printed by layout/core.py, simulated in cells/tautbias.sp); the planted fault that returns the VLOW replica to ground is caught by source_metal_fs
   * - R17
     - M2 loads VPASS with about 1.05 pF, twice the plan's estimate.
     - major
     - The OTA output stage is sized for the real load.
     - loop bench at codes 1, 32 and 63 at every corner (phase_margin)
     - holds: phase margin 60.3 to 72.8 degrees at codes 1, 32 and 63 at every corner (loop, extracted sink and OTA)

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
     - holds: READY now comes 20 cycles after EN_DRIVE; margin at least 60.9 ns (burst, fast_hot, extracted sink and OTA) and 33.8 ns (burst, fast_hot_wcs crossing, schematic)
   * - R19
     - VDDD lost while running leaves the laser on, because every level
       shifter is a static latch.
     - blocker
     - Every shifter must fall to its power-down state without VDDD.
     - supply bench case with VDDD falling to 0 V at code 63, the project's
       row vddd_loss (at most 10 uA after 1 us)
     - holds: a VDDD detector on VDD (cells/lost.sp) pulls every shifter's latch to OUT low while VDDD is absent; 1 us after VDDD reaches 0 V the output carries 0.134 to 0.175 uA (supply, every corner, extracted sink and OTA); the detector added 0.54 uA in power-down when it was built
   * - R20
     - INL has no room for mismatch or reference error (0.98 LSB nominal at
       slow_cold, 1.18 LSB with IREF 3% high).
     - major
     - R11's fix: lower VSINK range, linearizers fitted over the corners and
       crossings together.
     - inl row at every corner and crossing; the project's row inl_mismatch
       over the 20 samples at tt; ``make iref-error``
     - holds: nominal INL at most 0.54 LSB (linearity, slow_cold, extracted sink and OTA) and 0.71 LSB at the crossings (linearity, slow_cold_bcs, schematic); worst of the 20 mismatch samples 0.521 LSB (linearity, tt, sample 11, extracted sink and OTA); at slow_cold 0.39 LSB with IREF 3% low and 0.70 LSB with IREF 3% high (``make iref-error``, extracted sink and OTA, earlier circuit)
   * - R21
     - The wake waits for VLOW's core, which starts about 55 ns after
       release; 217 ns at slow transistors, 85 C and 3.0 V.
     - blocker
     - VLOW from a replica with no start-up, offset core with no start-up,
       DAC line held in power-down, BIAS step of four cycles.
     - burst bench wakes twice (from reset and after 1.1 us of power-down)
       and prints vlow_err_mv and bias_line_err_mv at EN_DRIVE; crossings
     - holds for the row: wake 128.9, 108.9 and 132.6 ns at tt, slow_cold and fast_hot (burst, extracted sink and OTA) and at most 159.6 ns at the crossings (fast_hot_wcs, schematic). The aim of 150 ns is a row of its own now, missed at two crossings (R29)
   * - R22
     - Full scale 4.83 to 7.85 mA at the crossings: VLOW from a constant-gm
       core did not cancel the temperature slope.
     - major
     - VLOW from a replica of M1 at the full-scale gate voltage, carrying
       24 unit currents, so full scale follows IREF.
     - function rows at every corner and at the crossings (signoff/tautbias_crossings.toml, ``make crossings``)
     - holds: 5.48 to 6.77 mA at the corners (burst, extracted sink and OTA) and 5.46 to 6.85 mA at the crossings (burst, schematic); with a fixed 10 uA IREF it is 5.95 to 6.16 mA at the corners (fullscale, extracted sink and OTA, R31), and the rest is the bench generator's spread. The model's untrimmed full-scale error over 200 dies (stretch row) is 3.4 to 15.6% at the corners and up to 17.8% at slow_cold_bcs (model bench); with the production trim the whole circuit comes within 0.86% (trim bench) and every die of the model within 0.96% (model)
   * - R23
     - Wake near the headroom edge takes a slow tail (211 ns at tt with OUT
       near 0.4 V).
     - minor
     - A stated limit, shown as a datasheet curve.
     - datasheet curve of wake time against settled OUT from 0.35 to 2.5 V (``make wake-vs-out``)
     - holds: 167.0 ns at a settled OUT of 0.35 V, 150.8 ns at 0.4 V and 127.5 to 138.0 ns from 0.5 to 2.5 V, with READY 7.2 ns after the wake at 0.35 V (burst, tt, extracted sink and OTA, eight laser supplies, ``make wake-vs-out``, earlier circuit); other corners were not run (doc/datasheet.rst). At 0.35 V the present circuit wakes in at most 158.0 ns, at slow_hot_3v0 and TRIM 16 (149.6 ns at the trim search's TRIM 22), with READY at least 35.5 ns after it (headroom bench, extracted sink and OTA, R39)
   * - R24
     - The loop bench reads only the loop gain, so a wrong operating point
       would pass.
     - minor
     - The bench prints M1's current, VSINK and SENSE minus VLOW and stops
       outside a sane range.
     - loop bench
     - holds: 1.22 to 6.76 mA, VSINK 1.05 to 2.11 V and SENSE within 0.23 mV of VLOW at codes 1, 32 and 63 (loop, every corner, extracted sink and OTA); the check stopped a first replica netlist with an open port (doc/design_notes.rst)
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
followed was reviewed too (R34 to R37).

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
     - holds: at most 0.39, 0.34 and 0.44 mA/V at tt, slow_cold and fast_hot, each at 22 MHz, and 0.037 to 0.051 mA/V at 1 kHz (psrr, extracted sink and OTA); a 100 mV ripple at 10 MHz shifts the mean current by at most 0.0021% and swings it by 0.36 to 0.38% peak to peak (psrr); phase margin at least 60.2 degrees (loop, fast_hot, code 1, extracted sink and OTA). Each path was found with VDD moved on one block at a time (doc/design_notes.rst)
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
     - holds: the model's full-scale sigma over 200 dies is 1.31% at tt (model, extracted sink and OTA), and the dnl row's 20 transistor samples give 1.31% too (linearity, tt, samples 1 to 20, 5.89 to 6.19 mA, extracted sink and OTA); the IREF mirror's share is 0.26% (model, tt). The stretch row fullscale_error is still missed untrimmed: 15.6% at fast_hot and 17.8% at the slow_cold_bcs crossing, from the bench's rppd generator (R31). Trimmed, every die of the model is within 0.93% at the corners and 0.96% at the crossings (model), and the trim search brings the whole circuit within 0.86% (trim bench, fast_hot, extracted sink and OTA)
   * - R28
     - Output noise 6.0 to 6.25 uA rms against the 1.2 uA stretch row.
     - major (stretch)
     - Degenerated IREF mirror, gate filters, OTA rebuilt around a 155 uA
       tail; a larger VLOW capacitor tried and not taken (three attempts in
       doc/design_notes.rst).
     - model bench, output_noise (stretch) with its breakdown by block
     - missed (stretch), three attempts recorded: 3.54, 3.27 and 3.82 uA rms at tt, slow_cold and fast_hot (model, extracted sink and OTA); at tt VLOW 2.28, OTA 2.22, offset 1.09, bias 0.72, DAC 0.72, bench 0.34, sink 0.23 and park 0.10 uA
   * - R29
     - Wake at the slow_hot_3v0 crossing 186.2 ns, and 190.6 ns with PD a
       quarter cycle later, against the aim of 150 ns.
     - major
     - Gates released at EN_OTA with VPASS held at its precharge level,
       one BIAS cycle and six OTA cycles, OTA rebuilt; the burst bench
       releases PD at its worst clock phase.
     - the project's row wake_aim (at most 150 ns) at every corner and
       crossing; three attempts in doc/design_notes.rst
     - met at the corners, missed at two crossings and pending: 128.9, 108.9 and 132.6 ns at tt, slow_cold and fast_hot (burst, extracted sink and OTA); 124.0 to 159.6 ns at the crossings, 159.5 ns at slow_hot_3v0 and 159.6 ns at fast_hot_wcs (burst, schematic), with three attempts in doc/design_notes.rst and the row in signoff/pending. READY follows the wake by at least 60.9 ns at the corners and 33.8 ns at the crossings
   * - R30
     - CI took 41 minutes 16 seconds against 30; the 23 linearity runs were
       25.6 us transients.
     - major
     - Linearity from 64 operating points, each code held until stationary,
       with the level shifters' rails and the stillness checked at every
       point (a point in a second state fails); the transient kept as
       ``make linearity-tran``; faults aimed at short benches.
     - CI prints each configuration's time and its own
     - missed: CI took 36 min 13 s on 8 cores on a clean clone of commit fe6bd13 with an empty HOME (printed by .ci/run), the whole sign-off 31 min 57 s beside the headroom configuration (22 min 48 s), the crossings (11 min 5 s), the sink (1 min 6 s) and the OTA (21 s). The run of commit fc34bdb, before the sink's tie columns, took 46 min 52 s. Before the headroom configuration CI took 31 min 49 s, and 27 min 2 s before the trim and standby. The linearity bench is 64 operating points a pass; the transient (``make linearity-tran``) gives INL 0.34592 against 0.34597 LSB and DNL 0.05624 against 0.05622 LSB at tt (linearity_tran and linearity, extracted sink and OTA, earlier circuit). The faults run the fullscale and logic benches only
   * - R31
     - fullscale_error reads the bench's rppd IREF generator, not the IP.
     - minor
     - A row of the project's own for full scale with a fixed 10 uA IREF
       (10 Mohm and 1 pF); fullscale_error keeps the generator.
     - fullscale bench, the project's row fixed_iref_fs (5.7 to 6.3 mA) at
       every corner
     - holds: 5.99, 6.16 and 5.95 mA at tt, slow_cold and fast_hot (fullscale, extracted sink and OTA), against 5.46 to 6.85 mA after a wake with the rppd generator at the corners and crossings
   * - R32
     - Turn-off (PD to 1% of the current) took 23 to 30 ns and was not
       printed.
     - minor
     - Printed; a fast turn-off is planned with the production trim.
     - burst bench prints turnoff_ns
     - holds, see R34: the fast turn-off takes 7.5 to 8.6 ns at the corners (burst, extracted sink and OTA) and 5.6 to 9.9 ns at the crossings (burst, schematic), against 32.1 to 32.8 ns before the kill latch
   * - R33
     - The drawn OTA covered 24,447 um2, mostly empty.
     - minor
     - Redrawn compactly with its new sizes.
     - layout/core.py, signoff/tautbias_ota.toml (DRC, LVS, phase margin)
     - holds: the OTA is 10,119 um2 and the sink 12,724 um2; DRC and LVS pass, phase margin at least 60.3 degrees on the extracted OTA and output resistance at least 5.45 MOhm on the extracted sink (signoff/tautbias_ota.toml and signoff/tautbias_sink.toml)
   * - R34
     - Fast turn-off that only clears EN_DRIVE from PD: a 3 ns PD pulse
       between two edges of the 6.43 ns clock is never sampled, so EN_DRIVE
       drops, the gates empty and EN_DRIVE returns while the sequencer stays
       live with READY high, and the current then recovers for up to
       129 ns under a high READY.
     - major
     - PD sets a kill latch asynchronously. The latch clears EN_DRIVE,
       EN_OTA and READY at once and is cleared only at a clock edge in OFF,
       and the wake synchroniser samples it (its next value, so a wake from
       OFF is no slower). EN_OTA is cleared as well because the gate clamps
       that replaced the keep-alive (R29) act at EN_OTA. The kill acts only
       while standby is not armed.
     - logic bench: PD in every state and mid-step, pulses of 0.3, 1 and
       1.5 cycles at eight clock phases with STANDBY low and high, failing
       if EN_DRIVE rises outside a wake, READY is high while EN_DRIVE is low
       or PARK is high, or a pulse does not end in a full shutdown; planted
       fault seq_kill_ignored; the project's row turnoff (at most 10 ns) at
       every corner and crossing
     - holds: turn-off 7.8, 8.6 and 7.5 ns at tt, slow_cold and fast_hot (burst, extracted sink and OTA) and 5.6 to 9.9 ns at the crossings, 9.9 ns at slow_hot_3v0 (burst, schematic); logic bench 0 failures and 0 unknowns after reset; the planted fault is caught by logic_bench
   * - R35
     - Standby release through the synchroniser takes 12.9 to 19.3 ns before
       anything moves. Switching M3's gate (about 1.3 pF) from the 2 pF VCAS
       reservoir would pull VCAS down by up to 0.85 V for microseconds. If
       the fast clear also acted in standby, the release would have to
       recharge the string.
     - major
     - In standby PD reaches the steering through the sequencer's
       combinational PARK output and a level shifter of its own, in both
       directions. The park block (cells/park.sp) drives M3's gate and the
       dummy cascode's gate from a VCAS buffer that runs only while standby
       is armed and takes over M3's gate from the reservoir only once it has
       settled; the gate turning off is pulled to MID only once the other
       conducts, so MID always has a path. The fast clear is masked while
       standby is armed.
     - standby bench: a wake with STANDBY high, two parks and releases half
       a clock cycle apart, then VDDD lost while parked; the project's rows
       standby_wake (25 ns), standby_overshoot (5%), parked_current
       (10 uA), standby_vcas (10 mV) and vddd_loss_parked (10 uA) at every
       corner
     - holds: release to 1% in 11.5, 9.8 and 13.0 ns at tt, slow_cold and fast_hot, overshoot at most 4.5%, at most 0.88 uA into OUT while parked, VCAS moved by at most 0.74 mV, 0.43 uA into OUT 300 ns after VDDD is gone while parked (standby, extracted sink and OTA). The aim of 12.8 ns is missed at fast_hot only. A PD during a standby wake, before the buffer has taken over M3's gate (about 100 ns after EN_BIAS), steers to the dummy while M3's gate is still on the reservoir; the sequencer then shuts down through the synchroniser. That case is not simulated
   * - R36
     - About 120 cells start on the DAC line at EN_BIAS; behind a filter
       that kick would outlast the wake.
     - blocker
     - Every filter on a reference or gate line (the four DAC gate filters)
       is bypassed from EN_BIAS until READY, then engaged.
     - burst bench prints filter_err_mv at EN_DRIVE and engage_step_pct,
       the project's row filter_engage (at most 0.1%)
     - holds: at EN_DRIVE the filtered gates sit 3.2 to 14.3 mV from their taps (they are bypassed), and the current steps by 0.039 to 0.043% when the filters engage at the corners (burst, extracted sink and OTA) and 0.035 to 0.055% at the crossings (burst, schematic)
   * - R37
     - The noise budget held no line for the offset and too little for the
       DAC line, whose floor is about 0.73 uA.
     - major (stretch)
     - The DAC line's share is measured in the breakdown (0.69 uA at tt);
       the offset's gate line is not filtered, so its power-down bias is
       not in question.
     - model bench breakdown by block
     - measured: the DAC line gives 0.72 uA and the offset 1.09 uA at tt (model, extracted sink and OTA); the total misses the stretch row (R28)
   * - R38
     - The INL row holds only with an IREF that follows the rppd sheet
       resistance; with a fixed 10 uA it is 1.035 LSB at slow_cold.
     - major
     - The datasheet and README give IREF as rppd-tracking and say that a
       fixed IREF fails the INL row at slow_cold.
     - make iref-error (INL with IREF 3% either side)
     - documented; no circuit change
   * - R39
     - Wake 345.9 ns with OUT at 0.35 V (slow_hot_3v0, TRIM 22): M2 and M3 in triode.
     - blocker
     - M2 four times M3, OTA load 1.5 pF, READY 20 cycles after EN_DRIVE.
     - headroom bench (signoff/tautbias_headroom.toml)
     - holds (README)
   * - R40
     - Datasheet figures came from the circuit before R39: wake overshoot 0.74% where it is now 3.60%.
     - minor
     - Figures from the present circuit's CI run; earlier ones marked.
     - documents only
     - documented
