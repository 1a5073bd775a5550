tautbias datasheet
==================

tautbias is a 6-bit programmable sink for the bias current of a VCSEL in the
burst-mode transmitter of a passive-optical-network unit, in IHP SG13G2. It
sinks about 1.4 mA at code 0 and 6.04 mA at code 63 from the laser's cathode
at typical, holds that current within 1% down to 0.35 V at OUT, and wakes
from power-down to within 1% of full scale in at most 200 ns, inside a burst
preamble. In power-down it draws a few microamps from VDD and the laser is
dark. Full scale is trimmed at production test in steps of about 1.5%, PD
turns the laser off within 10 ns, and a standby mode parks the part warm so
that a release takes 9.8 to 13.0 ns.

Operation
---------

Sink
  The current is set by a voltage-controlled resistor. M1, an sg13_hv nMOS,
  runs in deep triode with its drain (DRAIN) held at VLOW, about 95 mV at
  typical (94.9 mV, sinksweep bench, tt). A pMOS-input folded-cascode OTA
  compares DRAIN with VLOW and drives the gate (VPASS) of the cascode pass
  device M2, so M1 sees the same small drain voltage whatever OUT does. A
  second cascode M3, with its gate at the fixed VCAS, shields M2 from OUT.
  With the three devices stacked the output stays regulated down to 0.35 V.
  M2 (1920 um) is four times M3 (480 um), so that it stays near saturation
  with 0.35 V at OUT and the drain loop keeps its speed there: at 450 um,
  with M2 in triode, the wake at slow transistors, 3.0 V and 85 C took
  345.9 ns at that OUT (headroom bench, extracted sink and OTA).
  DRAIN and SOURCE are Kelvin taps at M1's fingers, so the metal of the
  drain, source and output buses stays out of the regulated 100 mV.

DAC and linearizers
  In triode the current of M1 rises with its gate overdrive, so the code
  sets a gate voltage. The DAC steers 21 pedestal and 63 coded unit pMOS
  cells (each its own instance) into a 4.07 kOhm rppd string, whose top is
  VSINK, the gate of M1. Three linearizing devices M1A to M1C in parallel
  with M1 take their gates from taps of the same string at 0.430, 0.822 and
  0.934 of VSINK. Their current adds to that of M1 and straightens the bow
  that mobility degradation puts into the current against gate voltage. The
  sizes and tap fractions were fitted to the sink sweeps of the three
  corners and five crossings together.

Offset
  The gate of M1 must sit well above threshold even at code 0, because the
  Coulomb-scattering term of the mobility compresses the first steps at
  -20 C when the overdrive is small. A replica of M1 is biased with a fixed
  current from the DAC's unit-cell line, and a follower copies its VGS
  across copies of the string resistance. The resulting current flows in
  the string, so VSINK at code 0 is the replica's VGS plus the drop of the
  21 pedestal units, and the code-0 overdrive tracks the threshold. The
  offset block is not self-biased, so it has one operating state and needs
  no start-up.

VLOW
  VLOW comes from a small replica of M1 at the full-scale gate voltage,
  carrying 24 unit currents of the DAC. VLOW settles where the replica, and
  so the M1 group at code 63, carries full scale, so full scale follows IREF
  and not the beta or the temperature of the transistors. VLOW therefore
  moves with the corner (lower at slow_cold, higher at fast_hot), and DRAIN
  is always regulated to it. VLOW and the DAC string return to SOURCE, M1's
  own source tap.

Production trim
  TRIM[4:0] adds binary-weighted copies of the DAC's unit cell (3/8, 3/4,
  3/2, 3 and 6 units) to 18 fixed units in the VLOW replica, so TRIM 16
  gives the nominal 24 units and each step adds 1/64 of them. VLOW, and
  full scale with it, follow the replica current, while the DAC's gate range
  is untouched. The sequencer registers TRIM with CODE, and TRIM is 0 with
  every trim cell off in power-down. With an exact 10 uA at IREF at tt
  (fullscale bench, schematic, on the earlier circuit; see What was run):

  .. list-table::
     :header-rows: 1

     * - TRIM
       - 0
       - 8
       - 16
       - 24
       - 31
     * - full scale
       - 4.528 mA
       - 5.263 mA
       - 5.993 mA
       - 6.717 mA
       - 7.349 mA
     * - from TRIM 16
       - -24.4%
       - -12.2%
       - 0
       - +12.1%
       - +22.6%

  The step is 1.52% of nominal full scale (1.50 to 1.53% at the three
  corners, model bench). Relative to the trimmed value it is larger at low codes
  (2.2% at TRIM 0, the mean first step of the 200 dies at tt), so a part
  that needs a low code can be left up to about 1% off 6 mA.

Power-down and wake
  PD high holds the IP in OFF. The bias branches open in series switches
  while each mirror master keeps a trickle at its running density, so the
  gate lines stay at their running voltages. The DAC cells go to the dump,
  the gates of M1 and its linearizers are clamped to VSS, VPASS is
  precharged and VCAS is kept. On release the sequencer steps from OFF
  through three states:

  .. list-table::
     :header-rows: 1
     :widths: 12 10 10 10 58

     * - State
       - EN_BIAS
       - EN_OTA
       - EN_DRIVE
       - What happens
     * - OFF
       - 0
       - 0
       - 0
       - as above, the laser is dark
     * - BIAS
       - 1
       - 0
       - 0
       - mirrors, offset, VLOW and the DAC start, the gates are still
         clamped (1 clock cycle)
     * - OTA
       - 1
       - 1
       - 0
       - the OTA starts, the clamps are released and the gates rise with the
         string while the precharge still holds VPASS (6 clock cycles)
     * - DRIVE
       - 1
       - 1
       - 1
       - the precharge is released, the loop takes over and the cells
         follow CODE_Q; READY rises 20 cycles later

  While VPASS is held at VPRE, M2 passes at most about half the code-0
  current, so M1 cannot surge in saturation while the gates rise. At
  EN_DRIVE the gates have settled and the rest of the wake is the loop
  moving VPASS to its level and VLOW settling.

Fast turn-off
  PD sets a kill latch in the sequencer without waiting for the clock. The
  latch drops EN_DRIVE, EN_OTA and READY at once, so the gate clamps pull
  M1 and its linearizers off and the precharge takes VPASS, and the current
  is below 1% of full scale 7.8, 8.6 and 7.5 ns after PD rises at tt,
  slow_cold and fast_hot (burst, extracted sink and OTA), and within 9.9 ns
  at every crossing (burst, schematic, worst at slow_hot_3v0). The latch is
  cleared only at a clock
  edge in OFF, so every PD pulse, however short, runs the whole shutdown and
  a fresh wake, and EN_DRIVE never returns outside a wake.

Standby
  With STANDBY high when a wake starts, the sequencer arms standby (SB_ON)
  and PD parks the part instead of powering it down. The references, the
  OTA, the DAC and the gates stay live, and the park block steers the sink
  current from MID, between M2 and M3, through a dummy cascode to VDD. PD
  reaches the steering through one gate of the sequencer and a level
  shifter of its own in both directions, so the clock plays no part in it.
  While standby is armed, M3's gate and the dummy's gate are driven from a
  VCAS buffer, and the gate that turns off is pulled to MID only once the
  other one conducts, so M2 always has a path and the drain loop is not
  disturbed. The buffer takes over M3's gate from the VCAS reservoir 81 to
  109 ns after standby is armed, once it has settled (the park block with
  the sink, OTA and bias on a test jig, three corners, on the earlier
  circuit). READY falls while
  parked and returns four clock cycles after the synchronised release.
  STANDBY low while live disarms standby; STANDBY low while parked runs the
  normal shutdown with the current kept in the dummy. From the standby bench
  (two releases half a clock cycle apart, extracted sink and OTA):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Release to 1%
       - Overshoot
       - Park to below 1%
       - OUT while parked
       - VDD while parked
     * - tt
       - 11.5 ns
       - 3.8%
       - 7.7 ns
       - 0.75 uA
       - 7.25 mA
     * - slow_cold
       - 9.8 ns
       - 1.7%
       - 8.6 ns
       - 0.66 uA
       - 6.57 mA
     * - fast_hot
       - 13.0 ns
       - 4.5%
       - 7.6 ns
       - 0.88 uA
       - 8.12 mA

  The VCAS reservoir moves by at most 0.74 mV at a park or release. Parking
  costs full scale, the quiescent current and the buffer's 0.2 to 0.3 mA
  from VDD. If VDDD is lost while parked, every level shifter falls to its
  power-down state, OUT peaks at 43 to 66 uA as they fall, and 300 ns after
  VDDD is gone it carries at most 0.43 uA. A PD during a wake in standby,
  before the buffer has taken over M3's gate, steers to the dummy while M3's
  gate is still on the reservoir and then shuts the part down; that case
  has not been simulated.

Gate filters
  Each gate takes its string tap through 190 kOhm of rhigh, a corner near
  1 MHz with the gate's capacitance, so supply ripple that the DAC cells
  couple into the string above a megahertz and the DAC's noise stay off the
  gates. A transmission gate shorts each filter from power-down until READY,
  because the gates must follow the string during a wake. After READY the
  switches ramp off over about 300 ns, and a code change settles with the
  filter's time constant of about 160 ns.

Sequencer
  tautbias_seq (SystemVerilog, on VDDD) passes the kill latch, PD and
  STANDBY through two-flop synchronisers and counts each state in cycles of
  the 155.52 MHz clock. On PD the registered enables fall in reverse order
  one cycle apart, behind the kill latch, and a shutdown once begun runs
  through OFF before a new wake starts. READY is counted from EN_DRIVE, so
  its margin over the wake does not depend on where the release falls in
  the clock cycle. CODE_Q and TRIM_Q follow CODE and TRIM on every clock
  while EN_BIAS is set and are 0 otherwise. Two states serve standby:
  PARKED (all enables high, READY low) and RESUME (four cycles after the
  release, READY low). Eighteen level shifters take the enables, READY,
  the code, the trim, SB_ON and PARK to VDD, and a VDDD detector on VDD
  (cells/lost.sp) holds all of them in the power-down state while VDDD is
  absent, so losing the logic supply turns the laser off.

Code to current
  The current rises by one LSB a code on the line through codes 0 and 63.
  From the linearity bench of the sign-off run (extracted sink and OTA):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 0
       - Code 63
       - LSB
     * - tt
       - 1.403 mA
       - 6.043 mA
       - 73.7 uA
     * - slow_cold
       - 1.160 mA
       - 5.481 mA
       - 68.6 uA
     * - fast_hot
       - 1.665 mA
       - 6.765 mA
       - 80.9 uA

  These are untrimmed (TRIM 16). Most of the spread over the corners is that
  of IREF, which is a bandgap voltage over an rppd resistor and so follows the
  sheet resistance. IREF enters through a common-gate pMOS into a mirror of
  degenerated 10 uA units, whose mismatch gives the DAC master a sigma of
  0.26% (model bench, tt). With an exact 10 uA at IREF, full scale is 5.95
  to 6.16 mA at the three corners (fullscale bench, extracted sink and OTA).
  The crossings configuration has no fixed-IREF run.

Trimmed full scale
  The trim bench searches TRIM as a tester would, deciding the bits from
  the top with an operating point of the whole circuit at code 63 and OUT at
  1.5 V for each, then keeps the nearer of the code found and the one above
  it. With the bench's rppd IREF generator (trim bench, extracted sink and
  OTA at the corners, schematics at the crossings):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Untrimmed
       - TRIM
       - Trimmed
       - Error
     * - tt
       - 6.043 mA
       - 16
       - 6.043 mA
       - 0.72%
     * - slow_cold
       - 5.481 mA
       - 22
       - 5.980 mA
       - 0.33%
     * - fast_hot
       - 6.765 mA
       - 8
       - 5.949 mA
       - 0.86%
     * - slow_hot_3v0
       - 5.510 mA
       - 22
       - 6.004 mA
       - 0.06%
     * - fast_hot_3v0
       - 6.803 mA
       - 8
       - 5.982 mA
       - 0.30%
     * - fast_cold_3v6
       - 6.724 mA
       - 9
       - 6.013 mA
       - 0.21%
     * - slow_cold_bcs
       - 6.851 mA
       - 8
       - 6.016 mA
       - 0.26%
     * - fast_hot_wcs
       - 5.462 mA
       - 23
       - 6.040 mA
       - 0.67%

  The model trims each of its 200 dies the same way. The worst trimmed
  error is 0.88, 0.77 and 0.93% at tt, slow_cold and fast_hot and at most
  0.96% at the crossings, with TRIM 7 to 25 in use at the corners (model
  bench). A die trimmed at tt, 27 C and 3.3 V that keeps its code moves by
  up to 10.4% at slow_cold and 13.3% at fast_hot (``make trim-drift``,
  model, extracted sink and OTA, on the earlier circuit). Almost all of
  that is the generator's rppd, which follows temperature: with a fixed
  10 uA at IREF, full scale stays within 5.95 to 6.16 mA over the corners
  (fullscale bench), so a trimmed
  part holds its full scale as well as its reference current does; such a
  fixed IREF, however, fails the INL row at slow_cold (see Operating
  conditions).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Type
     - Function
   * - OUT
     - analog
     - sink output, to the VCSEL cathode
   * - IREF
     - analog input
     - 10 uA reference current that follows the rppd sheet resistance (see
       Operating conditions)
   * - VDD
     - supply
     - analog supply, 3.0 to 3.6 V
   * - VSS
     - ground
     - analog and logic ground, also the return of the output current
   * - VDDD
     - supply
     - logic supply of the sequencer, 1.2 V
   * - CLK
     - logic input
     - 155.52 MHz clock of the sequencer
   * - RST_N
     - logic input
     - asynchronous reset, active low, puts the sequencer in OFF
   * - PD
     - logic input
     - power-down, asserted high, asynchronous
   * - STANDBY
     - logic input
     - sampled when a wake starts; while armed, PD parks the part instead of
       powering it down
   * - CODE[5:0]
     - logic input
     - current code, 0 to 63
   * - TRIM[4:0]
     - logic input
     - production trim of full scale, 1/64 of nominal a step, 16 nominal
   * - READY
     - logic output
     - asserted 20 clock cycles after EN_DRIVE, after the current has
       settled within 1% in every case of the burst and headroom benches,
       and 4 cycles after a release from standby; low while parked

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - OUT, regulated
     - 0.35 V
     -
     - 3.6 V
   * - IREF
     -
     - 10 uA at typical, a bandgap voltage over an rppd resistor, so that it
       follows the sheet resistance
     -
   * - CLK
     -
     - 155.52 MHz
     -

The INL row holds with IREF within 3% of such a generator's current (make
iref-error), and with a fixed 10 uA the endpoint INL fails the 1 LSB limit
at slow_cold; both were run on the earlier circuit (see What was run).

The sign-off corners are tt (typical devices, 3.3 V, 27 C), slow_cold (slow
devices, 3.0 V, -20 C, passives at wcs) and fast_hot (fast devices, 3.6 V,
85 C, passives at bcs), with VDDD at 1.2, 1.08 and 1.32 V. The crossings
that these corners do not pair run in signoff/tautbias_crossings.toml:
slow_hot_3v0, fast_hot_3v0, fast_cold_3v6, and slow_cold_bcs and
fast_hot_wcs with the passives against the transistors. The output
resistance of at least 1 MOhm is specified for OUT from 0.6 to 2.5 V.

The benches load OUT with the VCSEL model: a diode of 1.6 V at 1 mA with
50 Ohm of series resistance and 0.5 pF of package capacitance, fed from the
laser supply VLD through a bond wire of 1 nH with Q = 10 at 1 GHz, and
0.3 pF of pad on OUT. VLD equals VDD of the corner. IREF is 1.2 V over a
120 kOhm rppd resistor, copied into the pin through 10 MOhm parallel to
1 pF, and CLK has 100 ps edges through 200 Ohm.

Results
-------

The table below was generated by ``make datasheet``
(python/tautbias/datasheet.py) from the whole sign-off run (``signoff run signoff/tautbias.toml``) of
.ci/run on a clean clone of commit fe6bd13, the present circuit. Each line
is one figure of spec/values.csv at one corner, sample or parameter, with
the limit of its row. The netlist column gives what the run simulated, read from
the cells that signoff handed to it: the drawn sink and OTA from their
extracted netlists (capacitance only, with the drawn bus resistances in
cells/tautbias.sp) and every other block as a schematic with estimated wire
loads. Note that signoff's own table (spec/table.md) says "met on the
schematic" for every row of this configuration.

.. include:: datasheet_results.rst

Curves
------

Current against code at the three corners (linearity bench, up pass of the
sweep):

.. image:: datasheet_current_code.png

Current against OUT at code 63 (output bench, OUT swept from 0 to 3.6 V).
From 1.5 V down to 0.35 V the current moves by at most 0.0026% (fast_hot),
and it falls by more than 1% only below 0.20 V:

.. image:: datasheet_current_out.png

The wake from power-down at code 63 into the VCSEL load (burst bench). The
first wake comes from the power-down operating point after reset and the
second after 1.1 us of power-down. Each legend gives the wake time to within
1% of the settled current:

.. image:: datasheet_wake.png

Wake at the headroom edge
-------------------------

The headroom bench (signoff/tautbias_headroom.toml, ``make headroom``) runs
the burst bench with the laser supply set so that OUT settles at 0.35 V at
code 63, the lowest regulated OUT and the slowest wake. An operating point
with OUT held at 0.35 V and a copy of the VCSEL carrying that current give
the supply. The first wake comes from the power-down operating point and the
second after 16 cycles (103 ns) of power-down; the table gives the worse of
the two. It runs at the three sign-off corners, the five crossings and
typical transistors at 3.0 V and 85 C (typical_hot_3v0), each at TRIM 16 and
at the code that the trim search finds there (extracted sink and OTA, the
other blocks on their schematics). READY margin is READY's rise after the
release less the wake.

.. list-table::
   :header-rows: 1

   * - Corner
     - TRIM
     - Full scale
     - VLD
     - Wake to 1%
     - Overshoot
     - READY margin
   * - tt
     - 16
     - 6.044 mA
     - 2.350 V
     - 111.2 ns
     - 0.77%
     - 82.3 ns
   * - tt
     - 16 (searched)
     - 6.044 mA
     - 2.350 V
     - 111.2 ns
     - 0.77%
     - 82.3 ns
   * - slow_cold
     - 16
     - 5.482 mA
     - 2.237 V
     - 121.2 ns
     - 0.43%
     - 72.4 ns
   * - slow_cold
     - 22 (searched)
     - 5.980 mA
     - 2.266 V
     - 119.7 ns
     - 0.42%
     - 73.9 ns
   * - fast_hot
     - 16
     - 6.767 mA
     - 2.490 V
     - 134.1 ns
     - 0.33%
     - 59.5 ns
   * - fast_hot
     - 8 (searched)
     - 5.950 mA
     - 2.441 V
     - 119.6 ns
     - 0.57%
     - 73.9 ns
   * - typical_hot_3v0
     - 16
     - 6.070 mA
     - 2.448 V
     - 136.4 ns
     - 0.31%
     - 57.2 ns
   * - typical_hot_3v0
     - 15 (searched)
     - 5.981 mA
     - 2.443 V
     - 134.8 ns
     - 0.33%
     - 58.8 ns
   * - slow_hot_3v0
     - 16
     - 5.510 mA
     - 2.414 V
     - 158.0 ns
     - 0.37%
     - 35.5 ns
   * - slow_hot_3v0
     - 22 (searched)
     - 6.006 mA
     - 2.445 V
     - 149.6 ns
     - 0.24%
     - 44.0 ns
   * - fast_hot_3v0
     - 16
     - 6.807 mA
     - 2.493 V
     - 138.7 ns
     - 0.23%
     - 54.8 ns
   * - fast_hot_3v0
     - 8 (searched)
     - 5.985 mA
     - 2.443 V
     - 123.0 ns
     - 0.43%
     - 70.6 ns
   * - fast_cold_3v6
     - 16
     - 6.726 mA
     - 2.309 V
     - 104.0 ns
     - 0.57%
     - 89.5 ns
   * - fast_cold_3v6
     - 9 (searched)
     - 6.015 mA
     - 2.268 V
     - 104.3 ns
     - 0.65%
     - 89.2 ns
   * - slow_cold_bcs
     - 16
     - 6.853 mA
     - 2.316 V
     - 100.0 ns
     - 0.85%
     - 93.6 ns
   * - slow_cold_bcs
     - 8 (searched)
     - 6.017 mA
     - 2.268 V
     - 103.5 ns
     - 0.56%
     - 90.1 ns
   * - fast_hot_wcs
     - 16
     - 5.464 mA
     - 2.411 V
     - 131.7 ns
     - 0.53%
     - 61.8 ns
   * - fast_hot_wcs
     - 23 (searched)
     - 6.042 mA
     - 2.447 V
     - 138.6 ns
     - 0.39%
     - 55.0 ns

Every case meets the 200 ns limit and the 5% overshoot, and READY rises after
the current is within 1% in all of them.

Wake against settled OUT
------------------------

The settled OUT voltage is the laser supply minus the drop of the VCSEL,
about 2.0 V at 6 mA at typical, so it depends on the laser and its supply.
``make wake-vs-out`` moved it from 0.35 to 2.5 V by setting the laser
supply VLD of the burst bench (parameter vlaser) from 2.35 to 4.5 V, at tt
with the extracted sink
and OTA, two wakes a run. The table gives the worse of the two wakes and
the settled OUT of the second burst:

.. list-table::
   :header-rows: 1

   * - VLD
     - Settled OUT
     - Wake to 1%
     - Overshoot
     - READY margin
   * - 2.35 V
     - 0.350 V
     - 167.0 ns
     - 0.04%
     - 7.2 ns
   * - 2.4 V
     - 0.400 V
     - 150.8 ns
     - 0.12%
     - 23.4 ns
   * - 2.5 V
     - 0.500 V
     - 138.0 ns
     - 0.26%
     - 36.2 ns
   * - 2.7 V
     - 0.700 V
     - 131.4 ns
     - 0.37%
     - 42.8 ns
   * - 3.0 V
     - 1.000 V
     - 128.3 ns
     - 0.44%
     - 45.8 ns
   * - 3.5 V
     - 1.500 V
     - 127.7 ns
     - 0.46%
     - 46.4 ns
   * - 4.0 V
     - 2.000 V
     - 127.6 ns
     - 0.46%
     - 46.5 ns
   * - 4.5 V
     - 2.500 V
     - 127.5 ns
     - 0.47%
     - 46.6 ns

.. image:: datasheet_wake_out.png

The table and the curve show the earlier circuit (see What was run), and
have not been repeated on the present one; the headroom table above gives
the present circuit at 0.35 V. The
overshoot stays under 0.5% at every OUT, and from 0.7 V up the wake is
within 4 ns of its value at the nominal OUT of 1.3 V. Below 0.7 V the
current's last percent comes more slowly as OUT approaches the headroom
edge: 150.8 ns at 0.4 V and 167.0 ns at 0.35 V, still inside the 200 ns
limit but past the 150 ns aim, with the READY margin down to 7.2 ns. Full
scale moves by 0.01% over the sweep (6.0398 to 6.0404 mA). Note that above a
VLD of 3.6 V, OUT sits above the specification's 3.6 V in power-down, and
the device voltages were not checked there.

Model
-----

The model (python/tautbias/model.py, bench ``model``) builds the current at
every code from block sweeps at the corner, all through the same kit models
and extracted sink and OTA as the whole-circuit benches:

* the DAC with its references gives the gate voltage VSINK and the three taps
  against code (DC sweep of the code),
* the sink gives the M1 group's current against gate voltage at VDS = VLOW and
  2 mV below it, with the taps at the string ratios, and M2's current against
  its gate,
* the OTA gives its output against its inverting input around VLOW.

For a code the model takes the gate voltage, finds the sink current at VLOW,
finds the VPASS that M2 needs for it and the drain voltage at which the OTA
delivers that VPASS, and corrects the current by the drain conductance. At
full scale the drain sits 0.07 to 0.21 mV above VLOW. The model's INL is then
compared with the whole circuit's, from the linearity bench's up pass run in
the same bench.

Mismatch comes from one fixed-seed operating point with the kit's mismatch
libraries at the corner: 64 DAC unit cells, 16 sink groups, 16 pairs of
offset and VLOW references, 16 copies of bias on an exact 10 uA (the IREF
mirror into the DAC master), 16 OTAs closing a follower loop and 16 DAC
strings, each its own instance. The model spreads the code-to-current curve
over 200 virtual dies with those sigmas, drawing every coded and pedestal
unit, the 12-unit master, the offset current, the sink group, VLOW, the IREF
mirror, the OTA's offset and the string for each die. A term that scales
every unit current together (IREF mirror, string) moves the gate and VLOW by
the sensitivities of a second DAC run with IREF 1% high.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, sweeps of the extracted sink and OTA)
     - tt
     - slow_cold
     - fast_hot
   * - INL against the whole circuit's, worst code
     - 0.0059 LSB
     - 0.0051 LSB
     - 0.0074 LSB
   * - INL, nominal model
     - 0.350 LSB
     - 0.543 LSB
     - 0.402 LSB
   * - INL, worst of 200 dies
     - 0.56 LSB
     - 0.80 LSB
     - 0.59 LSB
   * - DNL, worst of 200 dies
     - 0.41 LSB
     - 0.45 LSB
     - 0.37 LSB
   * - full scale over 200 dies
     - 5.80 to 6.20 mA
     - 5.23 to 5.63 mA
     - 6.53 to 6.93 mA
   * - full-scale sigma over 200 dies
     - 1.31%
     - 1.42%
     - 1.21%
   * - untrimmed full-scale error (stretch, within 15%)
     - 3.4%
     - 12.9%
     - 15.6%, missed
   * - sigma of a DAC unit cell
     - 1.62%
     - 1.78%
     - 1.44%
   * - sigma of the sink group at full scale
     - 0.051%
     - 0.052%
     - 0.051%
   * - sigma of the offset current
     - 0.57%
     - 0.56%
     - 0.56%
   * - sigma of VLOW
     - 0.96%
     - 0.96%
     - 0.94%
   * - sigma of the DAC master current from the IREF mirror
     - 0.26%
     - 0.24%
     - 0.27%
   * - sigma of the OTA's input offset
     - 0.43 mV
     - 0.42 mV
     - 0.44 mV
   * - sigma of the DAC string's top voltage
     - 0.21%
     - 0.21%
     - 0.21%

Over the dnl row's 20 transistor samples at tt (linearity bench, extracted
sink and OTA) full scale runs from 5.89 to 6.19 mA with a sigma of 1.31%,
the same as the model's sigma over its 200 dies at tt.

At the crossings (signoff/tautbias_crossings.toml, schematics) the model's INL
agrees with the whole circuit's within 0.0074 LSB, and the untrimmed
full-scale error is 11.5% (slow_hot_3v0) to 17.8% (slow_cold_bcs). Full scale
follows IREF, and the bench's IREF is a bandgap voltage over an rppd
resistor, so its spread is mostly that resistor's. With a fixed 10 uA IREF
(10 Mohm and 1 pF, fullscale bench, extracted sink and OTA) full scale is
5.99, 6.16 and 5.95 mA at tt, slow_cold and fast_hot.

.. image:: datasheet_model_linearity.png

Output noise
------------

ngspice has no noise in a transient, so the output noise is an estimate from
a .noise run of the whole circuit at code 63 with OUT at 1.5 V, integrated
from 10 kHz to 100 MHz, in the model bench with the extracted sink and OTA.
By block, in uA rms:

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - vlow
     - 2.28
     - 1.99
     - 2.57
   * - ota
     - 2.22
     - 2.23
     - 2.16
   * - offset
     - 1.09
     - 0.90
     - 1.26
   * - bias
     - 0.72
     - 0.61
     - 0.87
   * - dac
     - 0.72
     - 0.65
     - 0.82
   * - bench IREF source
     - 0.34
     - 0.28
     - 0.42
   * - sink
     - 0.23
     - 0.22
     - 0.24
   * - park
     - 0.10
     - 0.08
     - 0.12
   * - total
     - 3.54
     - 3.27
     - 3.82

The bus metal and the level shifters add 0.03 uA or less. The poly
resistors (rppd and rhigh) contribute 1.19 to 1.47 uA of the total. The
total misses the stretch aim of 1.2 uA rms. M1 turns any noise on its drain
into current through its drain conductance, about 64 mS at full scale, so
VLOW's and the OTA's input noise reach the output up to the loop's
bandwidth. VLOW's share is the replica's own current noise, and a larger
VLOW capacitor would slow its recovery from the OTA's start, which limits
the wake at the slow_hot_3v0 crossing (doc/design_notes.rst records three
attempts). The spectrum and the breakdown (model bench, every corner):

.. image:: datasheet_noise.png

Supply rejection
----------------

The psrr bench holds OUT at 1.5 V at code 63 and runs an AC analysis from
VDD alone to the output current, 1 kHz to 100 MHz, then a transient with
100 mV of 10 MHz ripple on VDD. Each path from VDD was found by moving VDD on
one block at a time (doc/design_notes.rst): the OTA has no tail capacitor to
VDD, the IREF pin's common-gate pMOS takes its well from VDD through 1 Mohm
and 2 pF, and each DAC gate takes its tap through 190 kohm, bypassed until
READY.

.. list-table::
   :header-rows: 1

   * - Figure (psrr bench, extracted sink and OTA)
     - tt
     - slow_cold
     - fast_hot
   * - largest sensitivity, 1 kHz to 100 MHz (limit 0.6 mA/V)
     - 0.39 mA/V
     - 0.34 mA/V
     - 0.44 mA/V
   * - at frequency
     - 22 MHz
     - 22 MHz
     - 22 MHz
   * - sensitivity at 1 kHz
     - 0.051 mA/V
     - 0.037 mA/V
     - 0.040 mA/V
   * - shift of the mean current, 100 mV ripple at 10 MHz
     - 0.0009%
     - 0.0021%
     - 0.0009%
   * - peak-to-peak swing of the current with that ripple
     - 0.36%
     - 0.38%
     - 0.37%

.. image:: datasheet_supply.png

Sequencer layout
----------------

The sequencer tautbias_seq goes through the stock OpenROAD flow on the kit's
sg13g2_stdcell library with ``make flow`` (flow/run.sh, bench ``flow``). The
clock is 155.52 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty.
PD, STANDBY and the kill latch's path from PD to the outputs are timed as
asynchronous inputs with their own bounds. The flow repairs and times at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate,
early and late. The routed block is 106.9 by 106.9 um around a 71.5 by 68.0
um core and holds 154 standard cells from synthesis (2,839 um2), among them
33 flip-flops. OpenSTA times the routed netlist with the flow's extracted
parasitics, one corner at a time: the worst slack is 0.417 ns at the slow
corner and 0.145 ns at the fast corner, and the layout has no routing or
antenna violations. The flow has one parasitic rule set, so both corners use the
same parasitics.

Drawn core
----------

The sink (M1 and its linearizers interdigitated in one row, M2 and M3 beside
them in three parts with substrate tie columns between) and the OTA
(common-centroid input pair), drawn by layout/core.py with the kit's PCells
(``make layout``). The script stops if any part of a diffusion lies more than
20 um from a tie (LU.a, LU.b); the kit's DRC deck checks only that each
diffusion polygon has some part that near.

.. image:: layout_sink.png

.. image:: layout_ota.png

What was run
------------

Every figure in this datasheet comes from the present circuit (M2 at
1920 um, the 1.5 pF OTA load, READY 20 cycles after EN_DRIVE), in the runs
of .ci/run on a clean clone of commit fe6bd13, except the few marked as from
the earlier circuit (M2 at 450 um, the 4.4 pF OTA load, READY 17 cycles
after EN_DRIVE): the table of full scale against TRIM, the test jig's
take-over time of the standby buffer, the drift of a trimmed die, the INL
with IREF 3% off (``make iref-error``) or fixed, the figures of ``make
trim-ends`` and the wake against settled OUT. Those runs have not been
repeated on the present circuit.

The results table, the curves against code, against OUT and in time, the
supply sensitivity, the noise spectrum, the code-to-current, trim, turn-off,
standby, model, noise and supply-rejection tables and the sequencer's
layout come from that run of ``signoff run signoff/tautbias.toml`` at tt,
slow_cold and fast_hot, with the sink and OTA extracted (capacitance only)
and the other blocks as schematics. Its spec check passed every row, with
the two stretch rows (untrimmed full-scale error at fast_hot and output
noise) printed as missed, and its planted faults were each caught. The
figures at the crossings come from ``signoff run
signoff/tautbias_crossings.toml`` in the same CI run, on schematics, and the
headroom table from ``signoff run signoff/tautbias_headroom.toml`` there.
``make datasheet`` draws the figures and the results table from the last
whole run; the wake against settled OUT (datasheet_wake_out.png) also needs
build/wake_vs_out.csv, and was not drawn again.

``make trim-ends`` runs the headroom, linearity, burst and loop benches at
TRIM 0 and 31 (extracted sink and OTA). On the earlier circuit, at both ends
the headroom droop was at most 0.0027% (slow_cold), the INL at most
0.57 LSB (slow_cold, TRIM 0), the wake at most 148.0 ns with 26.2 ns of
READY margin (slow_cold, TRIM 0), the overshoot at most 0.81% and the
turn-off at most 8.5 ns. The full-scale rows are missed there, as they must
be, since the trim moves full scale (4.13 to 8.28 mA). The phase margin is
not shown: 6 of the 18 loop runs stopped with an ngspice error (first at
slow_cold, code 1, TRIM 0), which has not been looked into.

The wake against settled OUT is ``make wake-vs-out``, eight burst runs at tt
written to build/wake_vs_out.csv, with the extracted sink and OTA, on the
earlier circuit. The headroom bench gives the wake at 0.35 V, the slowest
OUT, at every corner and crossing with the present circuit (``make
headroom``).
