tautbias burst: two wakes from power-down at code 63 into the VCSEL, READY against each, and the turn-offs

.include $ROOT/benches/parts.sp
.include $ROOT/benches/sequencer.sp
.include $ROOT/cells/tautbias.sp

* In power-down the nodes between series switches and off mirrors (pgs, pos,
* tails) float on leakage alone, and the OSDI models add no gmin across the
* channel, so the operating point failed at tt or slow_cold depending on small
* netlist changes. A 1 pS shunt on every node, the usual gmin, fixes that and
* moves the wake by 0.1 ns.
.options rshunt=1e12

* At fast transistors, -20 C and 3.6 V the laser's junction, carrying almost
* nothing in power-down, stopped the initial operating point ("timestep too
* small" at the VCSEL diode). The junctions' gmin of 10 pS instead of 1 pS
* lets it converge and adds 30 pA a junction at most.
.options gmin=1e-11

* supplies and loads. The laser supply follows VDD unless a run sets vlaser,
* which moves the settled OUT for the wake against OUT.
.param vlaser={vdd} trim=16
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vld vld 0 {vlaser}
xiref iref 0 iref_source
xlaser vld cathode vcsel
vout_probe cathode out 0
cpad out 0 0.3p

* logic stimuli: 155.52 MHz clock, reset released at 20 ns, then two bursts
* of 70 cycles (450.1 ns), the first released after 41 cycles (or lead). The
* first wake starts from the power-down operating point, which is the slower
* one, and the second after 171 cycles (1.1 us) of power-down, or as many
* cycles as a run sets in gap.
* Every edge of PD comes 0.02 of a cycle (0.13 ns) after a rising clock edge.
* That edge just misses it, so the synchroniser adds almost a whole cycle to
* each wake and turn-off. In a sweep of the release over one cycle, with the
* sequencer alone, EN_DRIVE moved a cycle later once the release came 0.002
* to 0.005 cycle after the edge, so 0.02 cycle gives away 0.1 ns of the
* slowest phase and stays clear of the step.
.param period=6.430041n lead=41 gap=171 tail=136.49n
.param release1={(lead + 0.02)*period} burst={70*period} edge=0.1n
.param release2={release1 + burst + gap*period}
* the transient ends tail after the second burst, 2.4 us with the defaults
.param stop={release2 + burst + tail}
.csparam stop={stop}
vclock clock_source 0 pulse(0 {vddd} 0 100p 100p {period/2 - 100p} {period})
rclock clock_source clk 200
vreset rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vpd pd 0 pwl(0 {vddd} {release1} {vddd} {release1 + edge} 0 {release1 + burst} 0 {release1 + burst + edge} {vddd}
+ {release2} {vddd} {release2 + edge} 0 {release2 + burst} 0 {release2 + burst + edge} {vddd})
vcode code 0 {vddd}

* The sequencer's outputs come 0.5 ns after the clock edge, the transient's
* largest step, so that d_cosim never has to cut a step (see sequencer.sp).
xseq clk rst_n pd 0 code code code code code code t0 t1 t2 t3 t4 vddd 0
+ en_bias en_biasb en_ota en_otab en_drive en_driveb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ tq0 tqb0 tq1 tqb1 tq2 tqb2 tq3 tqb3 tq4 tqb4 ready readyb sb sbb park parkb sequencer output_delay=0.5n
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}

xdut out iref vdd 0 vddd
+ en_bias en_biasb en_ota en_otab en_drive en_driveb ready readyb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ tq0 tqb0 tq1 tqb1 tq2 tqb2 tq3 tqb3 tq4 tqb4 sb sbb park parkb tautbias

.save i(vout_probe) v(out) v(pd) v(ready) v(xdut.hdrive) v(xdut.ibdac) v(xdut.vlow) v(xdut.ssense)
+ v(xdut.vsink) v(xdut.xdac.string) v(xdut.tap1) v(xdut.xdac.string1)

.control
set num_threads=1
shell iverilog -g2012 -o seq.vvp $ROOT/rtl/tautbias_seq.sv
tran 0.1n $&stop 0 0.5n

let iout = i(vout_probe)
let hdrive = v(xdut.hdrive)
let vlow_sense = v(xdut.vlow) - v(xdut.ssense)
let bias_line = v(xdut.ibdac)
let gate_filter = v(xdut.vsink) - v(xdut.xdac.string)
let tap_filter = v(xdut.tap1) - v(xdut.xdac.string1)
write burst.raw iout v(out) v(pd) v(ready) hdrive vlow_sense bias_line gate_filter tap_filter

* a transient that stopped early still writes what it has
let last = time[length(time) - 1]
if last < $&stop - 1n
  echo "burst: the transient stopped at $&last s"
  quit 1
end
.endc

.end
