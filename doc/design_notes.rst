Design notes
============

Failures met while designing, each with its cause and the fix. Figures name
the run that gave them.

OTA
---

Phase margin at code 1
  The loop bench gave 48 to 51 degrees at code 1 (schematic, every corner).
  The follower gain from VPASS to DRAIN is about 0.52 at code 1 against 0.34
  at code 63, so code 1 crosses over near 25 MHz, and the top mirror ran at
  4.5 uA with its pole near 20 MHz. A 3 pF MIM capacitor from the tail to VDD
  now takes the mirror path out of the loop above about 20 MHz (INP is an AC
  ground here), and the mirror runs at 8 uA. Code 1 now has 62 to 65
  degrees.

Frozen wake after the tail capacitor was added
  The tail floated to 2.65 V in power-down, and the capacitor then held the
  pair off for about 250 ns after EN_OTA. Returning the capacitor to INP
  instead pushed VLOW 20% high. The capacitor stays on VDD and a power-down
  keeper holds the tail near its running level.

Slow cascode bias lines
  The cascode gates took about 40 ns to come up after EN_OTA with 5 uA
  generators. They now run at 9 to 10 uA and the pMOS cascodes are smaller.
  VCN still needs 10 to 15 ns.

Gain at fast_hot
  With the real bias block the fold nodes sat 80 mV higher than with an ideal
  bias, which left the input pair 5 to 17 mV inside saturation and the loop
  gain at 64 dB (loop bench, fast_hot, schematic). Less sink degeneration and
  a lower VCN give about 70 mV of margin and 71 dB or more.

No faster VPASS slew from more OTA current
  The wake spends about 50 ns after EN_DRIVE slewing VPASS from the
  keep-alive level (about 0.42 V) to the full-scale level (about 1.1 V).
  Doubling the OTA's master current in bias.sp made the loop lose regulation
  (SENSE 94 mV above VLOW at code 1, loop bench, fast_hot, schematic),
  because the OTA's cascode biases are diodes over rppd sized for 10 uA.
  The change was taken back; the slew stays the largest part of the wake.

OTA with a 155 uA tail
  To cut the OTA's noise the tail went from 30 to 155 uA. The wake then
  never settled: VBN was slow, so the tail outran the folding sinks and
  lifted the tail and fold nodes to about 1.6 V, which the small cascode
  current discharged for about 300 ns. The tail gate is now fed through
  15 kohm, the sinks' gates are smaller and a switched part speeds VBN.

A bottom nMOS mirror
  Tried for its supply rejection. VPASS could only be pulled up by 13 uA
  into 5 pF, and the wake took 185 ns. Dropped.

Pair bulk on VDD
  Tried for headroom. The tail then follows VDD and reaches DRAIN through
  the pair's gate capacitance: 2.9 mA/V of supply sensitivity. Dropped.

Pair in triode at fast_hot
  A 960/0.7 um pair left P1 in triode at fast_hot and the gain at 58 dB.
  The pair is 720/1 um, with a lower VCN resistor and less drop on the
  sinks' resistors.

Load capacitor against noise and wake
  The 4.4 pF load on VPASS sets the crossover. Larger gives less noise and a
  slower wake (tt, schematic): 1.47 uA and 152 ns with 64 um sides, 1.75 uA
  and 129 ns with 54 um (taken then), 2.03 uA and 114 ns with 46 um. With M2
  made four times larger, whose gate adds about 3 pF at VPASS, the load is
  now 32 um (1.5 pF); see Wake at the headroom edge.

Supply compensation of the drawn OTA
  The extracted OTA first gave 0.17 mA/V at fast_hot against 0.05 mA/V on
  the schematic, because the VCP trunk ran beside the OUT trunk (8.4 fF). The
  OUT trunk now keeps 3 um from its neighbours and the compensation capacitor
  from VDD to the fold node is 74 fF instead of 60 fF. It is a tuned
  cancellation, so any redraw needs the supply run again on the extracted
  netlist.

Level shifter
-------------

Output high during the supply ramp
  The first latch had one keeper, and with both inputs at 0 V the output
  followed VDD up to 1.3 V because a pMOS-only latch does not resolve in
  subthreshold. A second keeper made it a full latch, skewed toward OUT low.
  In the startup bench at slow_cold it then still fell to OUT high and sank
  2.5 mA from the laser at VDD = 2.2 V, because the standard cells on a VDDD
  below about 0.35 V leave IN and INB near VDDD/2 and the input leakage beat
  the keeper. The keeper on the OUT side is now 2u/0.45u, and the current
  sunk during the ramp is at most 0.30 uA (startup bench, every corner,
  schematic).

Laser left on after a VDDD loss
  With both inputs at 0 V the full latch kept its last state, so when VDDD
  was lost during a burst the output still sank 6.03 mA 1 us after VDDD
  reached 0 V (supply bench, tt, schematic). A first fix gated the OUT-side
  keeper by VDDD and added a weak pull-up on b gated by INB. It met the
  supply, startup and burst benches, but every linearity run stopped with
  "timestep too small" at node a of the bit-0 shifter on a lone bit-0 edge
  (tt and fast_hot_3v0, whole sign-off run). Moving the gate of the pull-up
  to VDDD, swapping the keeper and its switch, 2 fF on the latch nodes,
  backward Euler, kit cells in front of the shifters and 500 ps edges each
  still stopped (scratch runs, schematic). The latch is now the earlier one,
  and a small VDDD detector on VDD (cells/lost.sp) raises LOST while VDDD is
  absent, which pulls node a of every shifter low through one nMOS. 1 us
  after VDDD reaches 0 V the output carries 0.063 to 0.077 uA (supply bench,
  every corner, extracted sink and OTA); the detector adds 0.54 uA in
  power-down (4.22 uA at fast_hot).

Keeper removed outright
  Deleting the keeper xkb rather than gating it also removed its gate
  capacitance, which holds a low on a 10 us supply ramp. In a one-shifter
  scratch run at slow_cold node a then sat above b and OUT reached 1.19 V
  at VDD = 1.12 V (schematic). The detector keeps node a low during the
  ramp instead.

Supply bench stopped at the VDDD loss
  All nine shifters turn over together and every block shuts down at once,
  between source breakpoints. With second-order gear the run stopped with
  "timestep too small" at a latch node or the VCSEL junction in 4 of 12
  trials (supply bench, three corners, maximum steps of 4 to 10 ns,
  schematic). The supply deck integrates with backward Euler, which finished
  all 12 trials and moves pd_ua by 10 pA.

References and wake
-------------------

Full scale spread with the first replica VLOW
  With VLOW taken from a replica of M1 at the full-scale gate voltage, full
  scale still ran from 4.9 to 7.8 mA over the corners and crossings (loop
  bench operating point, schematic). The replica held full scale to its
  reference current within 3%, but the unit cell current moved 12% against
  IREF with temperature, because the DAC master had been split into
  0.46 um fingers for a kept trickle finger, and their narrow-width
  threshold shift does not track the 2.8 um cells. The master is now twelve
  unit cells, and the trickle goes through one long device (2.8/7.8 um).
  Full scale then runs from 5.35 to 6.85 mA, following IREF.

Replica string left open
  The first vlow netlist named the offset's share of the replica string
  current as a port but did not connect it, and full scale came out at
  11.4 mA. The loop bench's new operating-point check stopped the run
  (M1 current outside its range), which is the case it was added for.

VLOW overshoot at every wake
  VLOW rose to 0.24 V after EN_BIAS and was still 30 mV high at EN_DRIVE
  (burst bench, tt, schematic), because the replica's current source charges
  the VLOW capacitor before the replica's gate voltage is up. That gate came
  from 100 kohm of 2 um rppd (20 ns) and from the offset mirror, whose 2 um
  long devices made a slow gate line. The replica string is now 1 um rppd,
  the offset mirror is 1 um long, and the BIAS step is four cycles: VLOW is
  within 0.9% of its settled value at EN_DRIVE at every corner on the
  schematics, and within 2.0% at slow_cold with the sink and OTA extracted.

Slow tail of the DAC gate line
  After the dip at EN_BIAS the DAC gate line returned with a 26 ns time
  constant, while its own master gives about 10 ns. The IREF line, with
  2 um mirrors and the generator's 1 pF, took the kick of the switched
  mirrors and recovered slowly. With 1 um mirrors on IREF the line is within
  1.5 mV of its settled value at EN_DRIVE (burst bench, every corner,
  schematic).

Sink sweep at stale tap ratios
  After the string was refitted, the sink sweep bench still forced the taps
  at the old ratios and gave a step ratio of 0.85 to 0.89. The bench now
  uses the ratios of cells/dac.sp (0.4303, 0.8213, 0.9337) and gives 0.91
  to 0.93.

Loop bench range after the pedestal grew
  The operating-point range assumed 1 mA at code 0. With 21 pedestal units
  code 1 sinks 1.78 mA at fast_hot, which the check flagged. The range is
  now centred on 1.4 mA at code 0 and 6 mA at code 63, within 30%.

Supply rejection and reference spread
-------------------------------------

Degenerated IREF mirror slowed the wake
  The IREF mirror was rebuilt from 4/2 um units over 50 kohm of rppd, which
  cut its mismatch from 3.0% to 0.42% of the DAC master current (48 copies,
  tt). Its diode then has about 20 uS of effective transconductance, and
  with the generator's 1 pF on the mirror line the line took about 60 ns to
  recover from the kick of the units that start at EN_BIAS: the wake went to
  213 ns (burst bench, tt). IREF now enters through a common-gate pMOS, so
  the pin's capacitance sits off the mirror line.

Tail from the common-gate bias
  With the common-gate pMOS on VPRE the current kept a 0.7 to 0.9% tail for
  half a microsecond, because VPRE sags by 40 mV when it precharges VPASS and
  the pin followed it into the generator's 1 pF (references with the sink,
  tt, schematic). The gate now sits at VSS.

Tail from a switched-off trickle
  A trickle switched off at its source left that source open. It charged
  through the channel for about 400 ns and moved the mirror line, a 0.7%
  tail in the current. The trickles' sources are now driven to VDD by an
  inverter, and their channels vanish at EN_BIAS while the units' channels
  form, so the two kicks on the line about cancel.

Supply rejection through the generator's capacitance
  With the common-gate pMOS's well on VDD the body effect moved the pin by
  about 0.3 V per volt of VDD, and the generator's 1 pF turned that into
  IREF current: 1.0 mA/V of output at 1.8 MHz (bias block alone on a
  separate VDD, schematic, tt). The well now takes VDD through 1 Mohm and
  2 pF, and the bias path gives at most 0.08 mA/V.

Supply rejection of the unit cells above a megahertz
  With the OTA's tail capacitor off VDD, the reference blocks still gave
  0.88 mA/V at 10 MHz: VSINK moved by 0.19 V/V, because the unit cells'
  gate line does not follow VDD exactly above a megahertz (Miller charge of
  the cells' drains) and the cells' and switches' wells couple into the
  string. Each gate now takes its tap through 190 kohm of rhigh, a corner
  near 1 MHz with its gate capacitance, and the path gives at most 0.2 mA/V.
  The filters are bypassed by transmission gates from power-down until
  READY.

Charge from the bypass switches
  With 10 um bypass switches the tap lines moved 4 mV off their string taps
  while the filters engaged, about 0.2% of the current (burst bench, tt,
  schematic), and the fast READY edge put a 1.7 mV spike on the gates. The
  switches are now 1 to 2 um, which still keeps them under 3 kohm, and the
  ramps are damped by 0.6 pF: the gates stay within 0.6 mV of their taps,
  an engage step of about 0.04%.

Model's OTA sweep one point short
  After VLOW moved to 98 mV the model's OTA sweep of plus and minus 10 mV in
  10 uV steps gave 2000 points instead of 2001, and the model stopped. The
  sweep now ends half a step past its last point.

Transient linearity with the filters engaged
  The transient linearity deck held READY high, so the gate filters were
  engaged and each 200 ns code had not settled: INL 0.64 LSB and model
  agreement 0.31 LSB at tt. The transient deck now holds READY low.

Wake with the gates released at EN_DRIVE
  The gates rose through the string only after EN_DRIVE, so nothing flowed
  for about 30 ns and the wake took 155 to 191 ns at the worst clock phase
  (burst bench, corners and crossings, schematic). The clamps now release at
  EN_OTA while the precharge still holds VPASS at VPRE, so M2 passes at most
  about half the code-0 current and M1 cannot surge; the loop takes over at
  EN_DRIVE with the gates settled. The keep-alive had no job left and was
  removed. The BIAS step is one cycle and the OTA step six.

VLOW disturbed by the OTA's tail
  VLOW stayed 2 to 5 mV high until about 130 ns after the release at the
  slow_hot_3v0 crossing: the input pair's bulk is on the tail, whose ramp
  to its running level couples into VLOW's 1.6 kohm. With an ideal VLOW the
  wake there was 140 ns instead of 166 ns (scratch, schematic).

Sequencer harness
-----------------

Time reversal in the co-simulation
  The two-wake burst bench stopped with "time reversal in Icarus Shim VPI"
  at the EN_DRIVE edge of the first wake at tt. Icarus cannot step back, and
  d_cosim cut the analog step back to the output change after Icarus had
  moved on. The sequencer's output delay is now a parameter, 0.5 ns in the
  burst bench (its largest time step), so no step is cut. With that delay in
  every bench the startup bench stopped with "timestep too small" at tt, so
  the other benches keep 1 ps.

READY before the wake
  With READY 16 cycles after EN_DRIVE, the second wake at slow_cold settled
  31.7 ns after READY (burst bench, schematic). The count is set from the
  bench's ready_margin_ns.

Short PD pulses and the kill latch
  With the wake synchroniser sampling the kill latch's output, the latch
  could only clear at a clock edge in OFF and the synchroniser saw the clear
  one edge later, so every wake from OFF took one more cycle (6.43 ns), which
  would have taken the slowest wake at the corners (145.5 ns, burst,
  slow_cold) past the 150 ns aim. The synchroniser's first stage now samples
  the value the latch will hold after the edge, which in OFF is PD itself.
  A pulse inside a wake or a live burst is still held until OFF.

Wake with PD still high after a park
  A shutdown entered from a park left the kill latch clear, because the
  latch is masked while standby is armed, so OFF would have started a new
  wake with PD still high (logic bench). OFF now waits for the synchronised
  PD as well as the latch.

STANDBY unknown in the co-simulation
  The first standby bench at tt never parked: PARK stayed at half of VDDD
  while PD was high (standby, tt, schematic). The harness named its bridge
  node for the STANDBY pin standby, the same node once case is ignored, so
  Icarus saw STANDBY as unknown and so was SB_ON. The READY buffer had the
  same fault since the harness was written, its input node ready being the
  READY pin, so the bridge drove READY directly against the buffer's output.
  Every digital node of the harness now has a name that no pin has.

Standby
-------

Gates pulled to VSS
  The first park block pulled the gate of whichever cascode was off to VSS.
  With OUT at 3.6 V that left more than 3.3 V across M3 while parked. The
  off gate is now pulled to MID, so neither M3 nor the dummy sees more than
  3.04 V (park block with the sink, OTA and bias on a test jig, fast_hot).

VCAS shift at the handover
  Moving M3's gate from the VCAS reservoir to the buffer and back left VCAS
  6 mV off, from the charge of the switches' channels. Two half-size dummy
  switches take that charge back, and the handover waits 81 to 109 ns after
  SB rises, until the buffer is within 1.4 mV of VCAS (same jig, three
  corners).

Release slower than the first cut
  The first park block, with plain drivers, released in 6.0 ns with 0.8%
  overshoot (standby, tt, schematic). The block that keeps MID on a path at
  every instant, by letting the gate turning off fall only once the other
  conducts, takes 12.7 to 14.3 ns with 1.9 to 2.8% overshoot (standby,
  three corners, extracted sink and OTA). The 25 ns row holds; the aim of
  12.8 ns is met at fast_hot only.

Buffer at VDD while standby is off
  With SB low the buffer's output rests at VDD, so its output nMOS and the
  input device on that node see up to 3.65 V at fast_hot, as the level
  shifters' own devices already do. A diode to hold the node lower leaked
  it back towards VDD at fast_hot and was not kept.

Benches
-------

Digital node names
  ngspice names are case-insensitive, so a bridge node named clk was the
  CLK port of the harness and the clock net ended at 3.1 V. The digital
  nodes of the sequencer harness have names of their own.

Power-down operating point
  In power-down the nodes between series switches and off mirrors float on
  leakage, and the OSDI models add no conductance across an off channel. The
  operating point of the burst bench failed at slow_cold, and with more
  Newton iterations at tt instead. A 1 pS shunt on every node
  (``.options rshunt=1e12``) converges at every corner and moves the wake by
  0.1 ns.

OTA dead for 560 ns at fast_hot
  An early OTA let its tail and fold nodes rise to VDD in power-down, and the
  fold sinks pulled them down at a few uA after EN_OTA. The power-down keeper
  of the tail fixed it.

Shorter linearity hold
  To bring CI nearer its 30 minutes, the linearity bench was run with 100 ns
  a code instead of 200 ns at slow_cold. The INL rose from 0.56 to 0.64 LSB
  and the two passes differed by 0.13 LSB, so the codes had not settled, and
  the hold stays at 200 ns.

Linearity sweep over CI's time
  The whole sign-off took 30.5 minutes beside the crossings, with the 24
  linearity runs (and the model's own at each corner) taking most of it. In
  the operating-point sweep at tt, 7086 time points and 25816 Newton
  iterations went into 142 s, three quarters of them in the 10 ns after each
  code edge, where each of the step marker's nine corners cuts the step.
  With three corners and Newton's relative tolerance at 1e-3 the sweep took
  12784 iterations and gave the same figures at every corner and sample, but
  both runs with IREF 3% off at slow_cold stopped with "timestep too small"
  at the VDDD detector's node (``make iref-error``). The nine corners came
  back; with the looser tolerance alone that case runs in 4.1 minutes
  instead of 5.3 and the INL moves by 3e-5 LSB. A hold of 5 us failed the
  stillness check at code 48 (0.018 LSB), so the hold stays at 10 us.
  Splitting the model's noise contributions into leaves took 40 s of Python a
  corner (every name tested against every other); a set of prefixes takes
  0.3 s.

Supply bench at slow_cold
  The supply bench at slow_cold ran for 10 minutes on its own and was the
  last run of the whole sign-off: 43757 Newton iterations and 6514 rejected
  steps under backward Euler, with most of the time in factoring. Its
  figures are averages and levels, so its truncation error is loosened to
  trtol 50: 16278 iterations, and every figure at the three corners within
  0.01% but vddd_loss_ua, which moved by up to 0.5% (0.1232 to 0.1238 uA at
  fast_hot, supply bench, extracted sink and OTA). Its row now comes first
  among the project's rows, so signoff starts it early. The KLU solver was
  tried on the linearity bench to cut the factoring time; its first
  operating point ended in NaN at tt, so the benches keep Sparse.

CI over 30 minutes with the trim and standby
  With the trim search, the standby bench, 18 level shifters and the park
  block, CI on a clean clone took 33 min 17 s (printed by .ci/run): the
  whole sign-off 32 min 8 s, the crossings beside it 17 min 45 s. Under
  that load one burst run of the crossings passed signoff's 10-minute
  cut-off each time CI ran, at fast_hot_wcs once and fast_cold_3v6 the next
  time, where the same run had finished alone. Operating points at slow_cold
  had fallen back on gmin stepping (output bench 878 s, 97 s with a 1 pS
  shunt on every node), so every operating-point bench now carries that
  shunt. The standby run was shortened from 2.4 to 1.4 us and its rows
  moved first among the project's rows, and the swapped-taps fault is caught
  by the fixed-IREF full-scale row (three operating points) instead of the
  model (three model runs), which cut the faults from about 7.5 minutes to
  one. The burst and standby runs may now take 20 minutes. CI then took
  31 min 49 s on a clean clone: the whole sign-off 30 min 23 s, the
  crossings 17 min 48 s beside it. The 24 linearity runs, the eight burst
  runs and the eight model runs are still most of the time.

wake-vs-out stopped at a missed row
  ``make wake-vs-out`` stopped after its eight runs, before writing its
  table, because ``signoff sim`` exits non-zero when a row is missed and
  wake_aim is missed at a settled OUT of 0.35 and 0.4 V. The target now goes
  on to read each run's figures, and still stops if a run printed none.

Sink
----

Full scale at typical
  With the first-cut M1 group the linearity bench gave 6.41 mA at code 63
  (tt, schematic), outside 5.82 to 6.18 mA. M1 and the linearizers were
  scaled together by 0.936, which keeps the tap ratios, and full scale is now
  6.005 mA (linearity bench, tt, schematic) and 6.04 mA after a wake (burst
  bench, tt, schematic).

Linearity bench stopped in mismatch runs
  Two of the 20 mismatch samples stopped with "timestep too small" at a latch
  node of the bit-0 level shifter, on a lone bit-0 edge of the down pass. A
  smaller maximum step made it worse (4 of 20). A marker source with an edge
  half a skew behind each of those edges gives the time step control a second
  breakpoint there, and all 20 samples now finish (worst DNL 0.303 LSB,
  linearity, tt, schematic).

Supply bench power-down operating point
  The operating point of the power-down state often failed with "timestep
  too small", because many OTA and level-shifter nodes are held only by off
  devices. The supply and linearity benches start from the running state and
  enter power-down inside the transient, and the switch that holds OUT at
  VLD is a smooth conductance.

Coinciding breakpoints in the linearity sweep
  The periodic sources of the up and down passes put breakpoints at nearly
  the same instants. Each source now stops after its own pass, and the edges
  of bit k are offset by k times 25 ps.

Offset start-up deadlock
  On the first-cut offset block a strong start-up device (2u/0.5u) held the
  mirror gate at 0.34 V at slow_cold, so the core never turned the start-up
  off and VSINK rose to 2.82 V (7.9 mA at code 47). The weak start-up device
  (1u/8u) leaves that state within about 100 ns at every corner (scratch
  runs, schematic).

Model
-----

Parameters of a command bench's own decks
  The first headroom runs settled OUT at 1.30 V instead of 0.35 V: the runner
  puts its .param lines before the deck's, and ngspice kept the deck's own
  defaults (vlaser, trim, gap). The headroom bench now writes each value in
  place of the deck's default and fails when a name has no default or two.

Headroom runs cut off in CI
  Beside the whole sign-off, two headroom runs at slow_hot_3v0 were stopped
  at signoff's 20-minute time-out (about 10 minutes each alone). The bench
  may now take 30 minutes and the three configurations that share the cores
  double every time-out (patience = 2). CI then took 55 min 55 s against the
  30-minute aim, the headroom configuration 36 min of it; the 18 extracted
  burst runs have not been made cheaper.

Figure names of command benches
  The first flow bench printed ``flow.slack_slow_ns``, and signoff read no
  figure, so the three flow rows were not measured. A command bench prints
  the bare name (``slack_slow_ns``) and signoff adds the bench's name, as the
  logic bench and the model do.

A deck parameter named like a subcircuit
  The first sink sweep of the model passed the drain level as ``.param
  vlow``, and ngspice stopped with "Undefined parameter [vlow]" because a
  subcircuit of that name is in the netlist. The parameter is now
  ``drainlevel``.

Noise totals of OSDI devices
  In ngspice's integrated noise plot the line of a whole PSP device read
  5.3e-5 V where its own contributions added up to 2.1e-8 V (a small test deck
  with one device and one rppd). The model sums only the leaf contributions
  and stops unless they add up to the total within 2%.

Output noise over the stretch aim
  The .noise run at code 63 gives 6.0 to 6.2 uA rms from 10 kHz to 100 MHz
  (model bench, tt, slow_cold and fast_hot) against the stretch aim of
  1.2 uA. M1 turns drain voltage into current with its drain conductance,
  about 64 mS at full scale, so the OTA's input noise (4.1 to 4.4 uA) and the
  VLOW reference (1.9 to 2.4 uA) reach the output almost unfiltered up to the
  loop's bandwidth, and the IREF mirror's noise on the DAC line moves the gate
  (3.1 to 3.5 uA from bias). Filtering the DAC line or VSINK would slow the
  wake, which has 14 ns of margin at the slow_hot_3v0 crossing, so nothing
  was changed. The row is a stretch row and gates nothing.

  Three attempts were then made and recorded, each with the breakdown of
  the .noise run at code 63 and tt.

  1. The IREF mirror was degenerated and the gates filtered (see above): 5.12
     uA (model bench, tt, extracted sink and OTA), with OTA 4.28, offset 1.14,
     bias 0.75 (from 3.31), DAC 0.73 (from 1.39) and bench 0.33 uA.
  2. The OTA was rebuilt around a 155 uA tail: 2.91 uA (model bench, tt,
     extracted sink and OTA), with VLOW 1.94, OTA 1.63, offset 0.97, DAC 0.69,
     bias 0.68, bench 0.33 and sink 0.21 uA. The OTA's own share is now mostly
     the input pair's thermal noise; halving it again would take several
     hundred microamperes more, beyond the quiescent limit.
  3. The VLOW capacitor was raised from 3.8 to 15 pF: 2.97 to 2.59 uA (.noise
     of the whole circuit, tt, schematic). It was not taken, because VLOW's
     recovery from the OTA's start limits the wake at the slow_hot_3v0
     crossing. Filtering VLOW outside the replica does not help: the kT/C of
     any capacitor that a wake can charge is itself above the budget (4.7 uV
     of VLOW for 0.3 uA).

  VLOW is now the largest term. It is the replica's current noise, which a
  larger or longer replica source would cut at the cost of its matching to
  the DAC cells.

Wake aim at the slow_hot_3v0 crossing
  The wake aims at 150 ns at every corner and crossing with PD released at
  its worst clock phase. Three attempts at slow_hot_3v0 (burst bench,
  schematic):

  1. Gates released at EN_OTA with VPASS held at VPRE, one BIAS cycle and six
     OTA cycles: 191.5 to 165.9 ns.
  2. The OTA rebuilt with a faster mirror and no tail capacitor: 166.6 ns
     with everything merged (VLOW 21 mV high at EN_DRIVE).
  3. The VLOW capacitor cut from 3.8 to 1.4 pF for a faster recovery: 164.7
     ns, with 4% more output noise. Not taken.

  What is left is VLOW: the input pair (720 um by 1 um a side) kicks it when
  the tail starts at EN_OTA, and it returns through the replica's 1.6 kohm.
  With M2 four times M3 and the 1.5 pF OTA load (see Wake at the headroom
  edge) the crossings give 159.0 ns at slow_hot_3v0 and 159.6 ns at
  fast_hot_wcs (burst, schematic); both stay on the pending list with these
  figures.

Wake at the headroom edge
  What failed: with the laser supply set so that OUT settles at 0.35 V at
  code 63, the wake at slow transistors, 3.0 V and 85 C took 345.9 ns at
  TRIM 22 and 330.4 ns at TRIM 16, and READY rose 156 to 172 ns before the
  current was within 1% (headroom bench, slow_hot_3v0, extracted sink and
  OTA). The burst bench ran with the laser supply at VDD only, so OUT
  settled at 0.9 to 1.5 V, and the wake against settled OUT had been run at
  tt alone.

  Cause: M2 (450 um) and M3 were both in triode there, M2 with about 0.16 V
  across it. In triode M2's transconductance falls with its drain voltage
  and its drain conductance rises, and the laser's series resistance above
  it then takes most of the loop gain: the drain loop's crossover at code 63
  fell from 7.9 MHz to 2.4 MHz, and the last percent settled with a time
  constant near 60 ns. The current in the precharge phase was also lower in
  the extracted sink than on the schematic, and the extracted sink wakes
  about 40 ns later at this corner. Removing every extracted capacitor of
  the sink gives back 9 ns of that, the strap coupling DRAIN to MID none.

  Fix, over two attempts (slow_hot_3v0, TRIM 22, first wake):

  1. M2 four times M3 (1840 um against 460 um, 10 um fingers), OTA load
     2.4 pF: 211.1 ns extracted, 161.7 ns on the schematic. With 30 um
     fingers (M2 1920 um, M3 480 um, 80 fingers instead of 230, so the
     extracted runs stay short): 205.2 ns.
  2. The OTA's load capacitor cut from 4.4 to 1.5 pF, since M2's larger gate
     now adds about twice as much at VPASS: 170.3 ns extracted. Phase margin
     at code 1 falls to 60.3 deg at fast_hot (loop, extracted) and 58.8 deg
     at fast_hot_3v0 (schematic). Taken, with READY moved from 17 to 20
     cycles after EN_DRIVE.

  Tried and not taken: VPRE raised by 0.10 and 0.15 V with an ideal source
  (schematic, M2 1920 um, load 2.4 pF) gave 185.8 and 149.9 ns against
  164.0 ns. The precharge stack runs at 0.5 uA and VPRE leaks into VPASS in
  power-down, so the raised stack settled at another operating point (VCAS
  1.74 V against 1.99 V); a precharge level would need its own stiff source.

  Side effects: the turn-off at slow_hot_3v0 (burst, schematic) rose from
  9.1 to 9.9 ns against the 10 ns row, probably because the laser current
  must now charge M2's four times larger junctions at DRAIN and MID once M1
  is off (not separated in a run), and the sink grew from 9,178 to 12,067
  um2. M3's gate still
  draws its channel charge from the 2 pF VCAS reservoir at a wake: VCAS
  dips by 0.2 to 0.3 V and comes back over microseconds from the 0.5 uA
  stack.

Layout
------

Latch-up rule LU.a in the OTA
  P+ diffusion lay more than 20 um from an n-well tie, because ties sat only
  at the row ends. A tie strip now runs along the foot of every row.

Latch-up rule LU.b in the sink
  The tops of the middle M2/M3 fingers lay up to about 36 um from a
  substrate tie, at (109.5, 56.5) among others. The fingers are 30 um tall,
  and the row had ties only along its foot and at its ends, with end ties
  as tall as M1's 9.36 um fingers. The kit's DRC deck passed it because it
  takes a diffusion polygon as tied when any part of it is near a tie. The
  row now breaks at a DRAIN diffusion every three M2/M3 periods for a tie
  column as tall as the fingers (M2_CYCLES in layout/core.py), and the
  layout script checks LU.a and LU.b over every part of every diffusion
  and stops the build on a miss. The sink grew to 12,724 um2 (signoff's
  area figure for tautbias_sink) and the drain and output buses to 1.995
  ohm (printed by layout/core.py).

  The redrawn sink's extracted netlist has four more dummy devices. The
  model's mismatch run draws from a fixed seed with its 16 sinks ahead of
  the offset, VLOW, IREF and OTA devices, so every later draw moved and its
  figures are a new set of samples: full-scale sigma 1.31% against 1.47%
  (model, tt) and the IREF mirror's share 0.26% against 0.38%. These are
  estimates from 16 samples, whose own spread is about 18%. The sigma over
  the 20 transistor samples moved from 1.16 to 1.31% (linearity, tt); the
  top level places the sink after the other blocks, and why these samples
  moved was not traced.

Layout checks that could not stop the build
  The layout script's checks raised SystemExit, which ``klayout -zz -r``
  ends with status 0 and no message, so a failed check left ``make layout``
  passing. They raise RuntimeError, which klayout reports with status 1.

TopVia1 enclosure
  The cuts of the tail capacitor's TopVia1 were too close to the TopMetal1
  edge (TV1.d). They now sit 0.42 um inside the pad.

Labels off their metal
  LVS found EN, VPRE and EN_OTAB unconnected because the labels were wider
  than their short straps and their centres fell off the metal. Trunks are
  at least 3 um long and labels are clipped to their metal.

Resistor segments
  rcn came out at 150.4 um against 188 um because the segment count in the
  parameters differed from the one drawn. The count is set in one place.

SOURCE strap
  The VLOW replica and the DAC string return through the SOURCE strap. Drawn
  0.5 um wide with the label at one end it would add a few ohm to the VLOW
  reference, so it is 2 um of Metal3 and Metal4 with the label in the middle
  (0.268 ohm from the fingers).

Undrawn blocks in the analog configurations
  Listing the undrawn blocks as cells made the rows of the sink and OTA
  configurations fail with "has no layout yet". Their schematics are now
  included as part of the testbench.
