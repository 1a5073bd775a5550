# tautbias

tautbias is a 6-bit programmable laser bias current sink for the burst-mode
transmitter of a passive-optical-network unit, in IHP SG13G2. It sinks about
1.4 mA at code 0 up to 6 mA at code 63 from the cathode of a VCSEL, holds that
current within 1% down to 350 mV of output voltage, and draws almost nothing
in power-down. A wake from power-down must reach 1% of the settled current
within 200 ns, inside a burst preamble.

The current is set by a voltage-controlled resistor. M1, an sg13_hv nMOS in
deep triode, has its drain held at VLOW (about 95 mV at typical) by a
pMOS-input folded-cascode OTA acting through the cascode pass device M2, and a
second cascode M3 with a fixed gate shields M2 from the output. A
voltage-mode DAC sets the gate of M1, and three linearizing devices M1A to M1C
take fractions of that gate voltage from taps of the same rppd string. VLOW
comes from a small replica of M1 that carries a fixed multiple of the DAC's
unit current at the full-scale gate voltage, so full scale follows the
reference current and not the transistors' beta or temperature. A
SystemVerilog sequencer on the 1.2 V logic supply releases the power-down
switches in order when a burst starts.

IREF enters through a common-gate pMOS into a mirror of degenerated 10 uA
units, so the DAC's master current follows IREF within about 0.3% (one
sigma) and the generator's capacitance stays off the mirror's gate line.
Each sink gate takes its string tap through 190 kOhm, which keeps supply
ripple and the DAC's noise above a megahertz off the gates. These filters
are bypassed from power-down until READY, because the gates must follow the
string during a wake, and they engage slowly after it. The gates rise
during the OTA step, while the precharge still holds VPASS, so the loop
takes over at EN_DRIVE with the gates already settled.

```
   VLD ──►|── Rs ── Lbond ──┬── OUT                          VDD (3.0 to 3.6 V)
   (VCSEL, Cpkg)        M3 ─┤ gate VCAS
                        M2 ─┤◄── VPASS ◄── ota ◄── VLOW ◄── vlow (replica of M1 at the full-scale gate)
                            │ DRAIN (Kelvin at M1's drain fingers) ──► ota (-)
           ┌────────────────┼────────┬────────┬────────┐
  VSINK ──►│ M1 triode      │ M1A    │ M1B    │ M1C    │   sink (drawn)
  TAP1..3─►└────────────────┴────────┴────────┴────────┘
                            SOURCE (Kelvin at M1's source fingers) ── source bus ── VSS
   IREF ─► bias ─► dac (21 pedestal + 63 coded unit pMOS cells ─► rppd string ─► 190 kOhm filters, bypassed until READY ─► VSINK, TAP1..3)
                │     └► unit-cell line ─► offset (replica VGS over the string) ─► string top
                │                     └► vlow (replica string and replica current, TRIM cells)
                └► ota bias, VCAS, VPRE
   CLK, RST_N, PD, STANDBY, CODE[5:0], TRIM[4:0] ─► tautbias_seq (1.2 V) ─► lshift x18 ─► enables, READY, code, trim, SB_ON, PARK (VDD)
   MID (between M2 and M3) ─► park ─► dummy cascode to VDD while parked; drives M3's gate from a VCAS buffer while standby is armed
   VDDD ─► lost ─► lshift x18 (power-down state while VDDD is absent)
```

## Pins and modes

| Pin | Type | Function |
|---|---|---|
| OUT | analog | sink output, to the VCSEL cathode |
| IREF | analog input | 10 uA reference current that follows the rppd sheet resistance (see Operating conditions in doc/datasheet.rst) |
| VDD, VSS | supply | analog supply 3.0 to 3.6 V, and ground |
| VDDD | supply | logic supply of the sequencer, 1.2 V |
| CLK, RST_N | logic input | 155.52 MHz clock, asynchronous reset (active low) |
| PD | logic input | power-down, or park while standby is armed; asynchronous |
| STANDBY | logic input | sampled at a wake: PD then parks the part instead of powering it down |
| CODE[5:0] | logic input | current code, 0 to 63 |
| TRIM[4:0] | logic input | production trim of full scale, about 1.5 % a step, 16 nominal |
| READY | logic output | 20 clock cycles after EN_DRIVE, after the current has settled within 1% in every case of the burst and headroom benches |

The part has three modes. In the normal burst mode PD powers the part down
and a release runs the whole wake (below 150 ns at the corners). PD sets a
kill latch at once, which drops the drive and clamps the sink's gates, so the
laser goes dark within 7.5 to 8.6 ns of PD (burst bench, three corners, extracted sink and OTA), and every PD pulse, however short,
runs a full shutdown and a fresh wake. With STANDBY high at a wake, PD parks
the part warm instead: the references, the OTA and the gates stay live and
the sink current is steered from OUT to a dummy cascode on VDD, and PD
falling steers it back to 1 % in 9.8 to 13.0 ns (standby bench, three corners, extracted sink and OTA). Parking costs full scale
plus the quiescent current from VDD. TRIM sets full scale at production
test: it is registered with CODE and scales the VLOW replica's current, and
with it full scale, from 75.6 % (TRIM 0) to 122.6 % (TRIM 31) of nominal (fullscale bench, tt, schematic, earlier circuit: see What was run in doc/datasheet.rst).

## Results

Figures from the whole `signoff run signoff/tautbias.toml` in .ci/run on a
clean clone of commit fe6bd13, the present circuit. The sink and the OTA are
drawn and simulated from their extracted netlists (capacitance only, with
the drawn bus resistances in cells/tautbias.sp); the other blocks are
schematics with estimated wire loads. Each row gives the worst of the
corners at which the sign-off checks it (tt, slow_cold and fast_hot unless
the corner column names fewer), and the corner where it falls.

| Row | Limit | Result | Bench, corner | Netlist |
|---|---|---|---|---|
| headroom (droop from 1.5 V down to 0.35 V, code 63) | at most 1 % | 0.0015 % | output, slow_cold | extracted sink and OTA |
| output resistance, 0.6 to 2.5 V | at least 1 MOhm | 5.26 MOhm | output, fast_hot | extracted sink and OTA |
| endpoint INL | at most 1 LSB | 0.54 LSB | linearity, slow_cold | extracted sink and OTA |
| DNL, 20 mismatch samples | at most 0.7 LSB | 0.221 LSB | linearity, tt, sample 11 | extracted sink and OTA |
| wake to 1 %, worse of two wakes | at most 200 ns | 132.6 ns | burst, fast_hot | extracted sink and OTA |
| wake overshoot | under 5 % | 3.59 % | burst, fast_hot | extracted sink and OTA |
| power-down VDD current | at most 5 uA | 3.65 uA | supply, fast_hot | extracted sink and OTA |
| quiescent VDD current, code 63 | at most 1.2 mA | 0.956 mA | supply, tt | extracted sink and OTA |
| full scale after a wake, typical | 5.82 to 6.18 mA | 6.045 mA | burst, tt | extracted sink and OTA |
| full scale after a wake, corners | 4.5 to 7.5 mA | 5.48 to 6.77 mA | burst, slow_cold and fast_hot | extracted sink and OTA |
| phase margin, codes 1, 32, 63 | at least 55 deg | 60.3 deg | loop, fast_hot, code 1 | extracted sink and OTA |
| full scale after a supply ramp | 4.5 to 7.5 mA | 5.49 to 6.74 mA | startup, slow_cold and fast_hot | extracted sink and OTA |
| sequencer bench failures, unknowns after reset | 0 and 0 | 0 and 0 | logic (Icarus) | RTL |
| low-code step (project row) | at least 0.9 | 0.909 | sinksweep, slow_cold | extracted sink |
| INL with 1 Ohm of source metal (project row) | at most 1 LSB | 0.34 LSB | linearity, tt | extracted sink and OTA |
| full scale with 1 Ohm of source metal (project row) | 5.82 to 6.18 mA | 6.04 mA | fullscale, tt | extracted sink and OTA |
| INL over 20 mismatch samples (project row) | at most 1 LSB | 0.521 LSB | linearity, tt, sample 11 | extracted sink and OTA |
| READY after the wake (project row) | at least 0 ns | 60.9 ns | burst, fast_hot | extracted sink and OTA |
| wake with PD at its slowest clock phase (project row) | at most 150 ns | 132.6 ns | burst, fast_hot | extracted sink and OTA |
| output 1 us after VDDD is lost at code 63 (project row) | at most 10 uA | 0.175 uA | supply, fast_hot | extracted sink and OTA |
| supply sensitivity, VDD to output current, 1 kHz to 100 MHz (project row) | at most 0.6 mA/V | 0.44 mA/V at 22 MHz | psrr, fast_hot | extracted sink and OTA |
| full scale with a fixed 10 uA IREF (project row) | 5.7 to 6.3 mA | 5.95 to 6.16 mA | fullscale, fast_hot and slow_cold | extracted sink and OTA |
| current step when the gate filters engage (project row) | at most 0.1 % | 0.043 % | burst, slow_cold | extracted sink and OTA |
| turn-off, PD to below 1 % (project row) | at most 10 ns | 8.6 ns | burst, slow_cold | extracted sink and OTA |
| trimmed full-scale error, trim search (project row) | at most 1 % | 0.86 % | trim, fast_hot | extracted sink and OTA |
| trimmed full-scale error, 200 dies (project row) | at most 1.5 % | 0.93 % | model, fast_hot | model, from sweeps of the extracted sink and OTA |
| release from standby to 1 % (project row) | at most 25 ns | 13.0 ns | standby, fast_hot | extracted sink and OTA |
| overshoot after a release from standby (project row) | under 5 % | 4.5 % | standby, fast_hot | extracted sink and OTA |
| output current while parked (project row) | at most 10 uA | 0.88 uA | standby, fast_hot | extracted sink and OTA |
| VCAS move at a park or release (project row) | at most 10 mV | 0.74 mV | standby, fast_hot | extracted sink and OTA |
| output 300 ns after VDDD is lost while parked (project row) | at most 10 uA | 0.43 uA | standby, fast_hot | extracted sink and OTA |
| model INL against the whole circuit's, any code | at most 0.3 LSB | 0.0074 LSB | model, fast_hot | model, from sweeps of the extracted sink and OTA |
| untrimmed full-scale error, 200 dies (stretch) | within 15 % | 15.6 %, missed | model, fast_hot | model, from sweeps of the extracted sink and OTA |
| output noise, 10 kHz to 100 MHz, code 63 (stretch) | at most 1.2 uA rms | 3.82 uA rms, missed | model (.noise estimate), fast_hot | .noise of the whole circuit, extracted sink and OTA |
| sequencer slack, slow corner, 5 % derate | at least 0 ns | 0.417 ns | flow (routed, ORFS) | routed sequencer |
| sequencer slack, fast corner, 5 % derate | at least 0 ns | 0.145 ns | flow (routed, ORFS) | routed sequencer |
| routing and antenna violations | 0 | 0 | flow (routed, ORFS) | routed sequencer |

The drawn blocks pass their own configurations: signoff/tautbias_sink.toml
(DRC, LVS, output resistance on the extracted sink, 12,724 um2 with the MID
strap to the standby dummy) and signoff/tautbias_ota.toml (DRC, LVS, phase
margin at least 60.3 degrees on the extracted OTA, 10,119 um2).

The crossings of the specification's ranges run in
signoff/tautbias_crossings.toml on the schematics. Every row of the
specification holds there; the project's wake_aim row is missed at two
crossings and stands in signoff/pending with three recorded attempts:

| Row | Limit | Worst | Corner (schematic) |
|---|---|---|---|
| full scale after a wake | 4.5 to 7.5 mA | 5.46 to 6.85 mA | fast_hot_wcs and slow_cold_bcs |
| wake to 1 % | at most 200 ns | 159.6 ns | fast_hot_wcs |
| wake overshoot | under 5 % | 3.19 % | slow_hot_3v0 |
| endpoint INL | at most 1 LSB | 0.71 LSB | slow_cold_bcs |
| phase margin, code 1 | at least 55 deg | 58.8 deg | fast_hot_3v0 |
| READY after the wake (project row) | at least 0 ns | 33.9 ns | fast_hot_wcs |
| wake with PD at its slowest clock phase (project row) | at most 150 ns | 159.6 ns, missed (pending) | fast_hot_wcs; 159.5 ns at slow_hot_3v0 |
| turn-off, PD to below 1 % (project row) | at most 10 ns | 9.9 ns | slow_hot_3v0 |
| trimmed full-scale error, trim search (project row) | at most 1 % | 0.67 % | fast_hot_wcs |
| trimmed full-scale error, 200 dies (project row) | at most 1.5 % | 0.96 % | slow_cold_bcs |
| model INL against the whole circuit's | at most 0.3 LSB | 0.0074 LSB | fast_cold_3v6 |
| untrimmed full-scale error, 200 dies (stretch) | within 15 % | 17.8 %, missed | slow_cold_bcs |

The wake at the headroom edge runs in signoff/tautbias_headroom.toml (`make
headroom`): the burst bench with the laser supply set so that OUT settles at
0.35 V at code 63, at the three corners, the five crossings and typical
transistors at 3.0 V and 85 C, each at TRIM 16 and at the trim search's code
(extracted sink and OTA). Every row holds:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| wake to 1 %, OUT settled at 0.35 V | at most 200 ns | 158.0 ns | slow_hot_3v0, TRIM 16 |
| wake overshoot, OUT settled at 0.35 V | under 5 % | 0.85 % | slow_cold_bcs, TRIM 16 |
| READY after the wake, OUT settled at 0.35 V | at least 0 ns | 35.5 ns | slow_hot_3v0, TRIM 16 |

The wake at typical into the VCSEL load (burst bench, tt, extracted sink and
OTA, from the whole sign-off run; `make burst` runs and draws the same). The
current rises to 2 to 3 mA while the precharge holds VPASS at VPRE, and the
loop takes over at EN_DRIVE:

![wake at tt](doc/burst_tt.png)

The drawn sink (M1 and its linearizers interdigitated in one row, M2 and M3
beside them in three parts with substrate tie columns between) and the OTA
(common-centroid input pair), from `make layout`, which stops if any part of
a diffusion lies more than 20 um from a tie (LU.a, LU.b):

![sink](doc/layout_sink.png)

![ota](doc/layout_ota.png)

The model (python/tautbias/model.py, bench `model`) builds the current at
every code from block sweeps at the corner: the DAC's gate voltage and taps
against code, the sink's current against gate voltage at VDS = VLOW, M2's gate
against current, and the OTA's output against its input. Mismatch comes from
one fixed-seed run of the kit's mismatch libraries with 64 unit cells, 16 sink
groups, 16 pairs of offset and VLOW references, 16 IREF mirrors, 16 OTAs and
16 DAC strings, spread over 200 virtual dies. Its INL agrees with the whole
circuit's within 0.0075 LSB at every corner and crossing. Its full-scale
sigma at tt is 1.31 % (model bench, tt, extracted sink and OTA), and the dnl
row's 20 transistor samples give 1.31 % too (linearity bench, tt). The
model trims each die to the TRIM code nearest 6 mA, and every die is then
within 0.93 % at the corners and 0.96 % at the crossings. The two stretch
rows are missed. Untrimmed full scale is 3.4 % (tt) to 15.6 % (fast_hot)
off 6 mA over the 200 dies, and 17.8 % at the slow_cold_bcs crossing,
because full scale follows IREF and
the bench's IREF comes from an rppd resistor with its own process and
temperature spread; with a fixed 10 uA IREF full scale is 5.95 to 6.16 mA at
the corners (fullscale bench), but such a fixed IREF fails the INL row at
slow_cold (linearity bench, earlier circuit).
The output noise is 3.27 to 3.82 uA rms (model bench, three corners, an
estimate from .noise of the whole circuit with the extracted sink and OTA),
because M1's drain conductance (about 64 mS at full scale) turns VLOW's and
the OTA's
noise into current; three attempts to meet the stretch aim are recorded in
doc/design_notes.rst.

The supply sensitivity from VDD to the output current at code 63 peaks at
0.34 to 0.44 mA/V near 22 MHz and is 0.04 to 0.05 mA/V at 1 kHz; a 100 mV
ripple at 10 MHz shifts the mean current by at most 0.0021 % and swings it
by 0.36 to 0.38 % peak to peak (psrr bench, every corner, extracted sink and
OTA).

## Blocks

| Block | File | Function |
|---|---|---|
| sink | cells/sink.sp, layout/core.py | M1 and linearizers, M2 and M3, gate clamps released at EN_OTA, VPASS precharge released at EN_DRIVE; drawn |
| ota | cells/ota.sp, layout/core.py | pMOS-input folded cascode with a 155 uA tail driving VPASS, output parked when off; drawn |
| dac | cells/dac.sp | 84 unit pMOS cells steered into the rppd string or a dump; master line held at its running density in power-down; gate filters bypassed until READY |
| offset | cells/offset.sp | replica of M1 biased from the unit-cell line, its VGS copied over the string by a follower |
| vlow | cells/vlow.sp | replica of M1 at the full-scale gate voltage carrying 18 unit currents and the TRIM cells (24 at TRIM 16), returned to M1's source sense |
| park | cells/park.sp | standby steering: dummy cascode from MID to VDD, make-before-break gate drivers and a VCAS buffer that runs only while standby is armed |
| bias | cells/bias.sp | IREF common-gate input, degenerated unit mirrors with a power-down trickle, VCAS and VPRE |
| lshift | cells/lshift.sp | 1.2 V to VDD level shifter, eighteen of them |
| lost | cells/lost.sp | VDDD detector that holds the level shifters in power-down while VDDD is absent |
| tautbias | cells/tautbias.sp | top level, wires the blocks and the drawn bus resistances of the sink |
| tautbias_seq | rtl/tautbias_seq.sv | power sequencer with synchronisers, kill latch, standby park and resume, registered code and trim |

## Running it

The project needs the machine's ngspice 45 (with XSPICE and d_cosim), Icarus
Verilog, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with its venv module, and the sign-off command `signoff`. `make setup`,
which the other targets call, installs numpy, scipy, matplotlib and pytest into
a virtual environment under build/venv, because a fresh machine's system Python
refuses a root pip install, and the benches' scripts run from there. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/tautbias.toml` is signed off; `SIGNOFF OPEN` means that
every failing item is on the list in signoff/pending.

The main job, two wakes from power-down at typical into the VCSEL load. It
installs the Python packages, draws the sink and OTA, prints the wake time,
full scale and READY margin, and writes both wakes to build/burst_tt.png:

    make burst

The tests (measurement scripts against known-answer decks), which CI runs:

    make test

The benches of the whole IP simulate the drawn sink and OTA, so most targets
first draw them with `make layout` (KLayout with IHP's PCells; the GDS goes to
build/gds and is never committed). Other targets: `make sim BENCH=output
CORNER=slow_cold` runs one bench at one corner, `make sink-sweep` runs the
low-code step check at the three corners, `make linearity-tran
CORNER=tt` steps the codes in a transient (benches/linearity_tran.cir, 200 ns
a code, up and down, READY held low) for comparison with the operating-point
sweep of the linearity bench, `make iref-error` runs the
linearity at slow_cold with IREF 3% low and 3% high, `make crossings` runs the
crossings configuration, `make flow` takes the sequencer through the stock
OpenROAD flow into build/flow, `make wake-vs-out` runs the wake at typical
for eight settled OUT voltages from 0.35 to 2.5 V, `make trim-ends` runs
the headroom, linearity, burst and loop benches at TRIM 0 and 31, `make
trim-drift` runs the model at the three corners and prints the drift of a
die trimmed at tt, `make datasheet` draws the
datasheet's curves and results table from the last whole sign-off run, and
`make signoff` runs the whole sign-off. CI
(.ci/run) runs the tests and then all five configurations, the whole
sign-off beside the headroom configuration, the crossings and the two drawn
blocks in turn, and prints the time of each. On 8 cores, on a clean clone
with an empty HOME (commit fe6bd13), CI took 36 minutes 13 seconds, over
its 30-minute aim: the whole sign-off 31 minutes 57 seconds beside the
headroom configuration (22 minutes 48 seconds, 18 burst runs on the
extracted sink and OTA), the crossings (11 minutes 5 seconds), the sink
(1 minute 6 seconds) and the OTA (21 seconds). Runs of commits fc34bdb and
9b4d790, before the sink's tie columns, took 46 minutes 52 seconds and 55
minutes 55 seconds. The
linearity bench
holds each of the 64 codes for 10 us in one transient and takes each point
once it is still; the 200 ns transient of `make linearity-tran` gives the
same INL within 0.0001 LSB at tt.

## Documents

- doc/datasheet.rst: what the IP does, its pins, conditions, results and curves
- doc/design_review.rst: findings of the design review and the run that covers each
- doc/design_notes.rst: design failures met on the way, with cause and fix
- signoff/pending: rows and parts not yet met or built, with the best figure
