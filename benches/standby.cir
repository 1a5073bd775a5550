tautbias standby: a wake with STANDBY high, two parks and releases at two clock phases, then VDDD lost while parked

.include $ROOT/benches/parts.sp
.include $ROOT/benches/sequencer.sp
.include $ROOT/cells/tautbias.sp

* as in the burst bench: a 1 pS shunt on every node and 10 pS junctions
.options rshunt=1e12 gmin=1e-11

.param trim=16
vdd vdd 0 {vdd}
vld vld 0 {vdd}
xiref iref 0 iref_source
xlaser vld cathode vcsel
vout_probe cathode out 0
cpad out 0 0.3p

* logic stimuli: 155.52 MHz clock, reset released at 20 ns, STANDBY high
* throughout. The wake from power-down is released 0.02 of a cycle after a
* clock edge; the first park is released at the same phase and the second
* half a cycle later. The part is parked a third time and VDDD then falls.
.param period=6.430041n edge=0.1n
* Each burst is live for about 160 ns before it parks, and each park lasts
* about 100 ns: the releases settle within 20 ns, and the settled value is
* the mean of the last 100 ns before the next park.
.param release0={8.02*period} park1={55.02*period} release1={71.02*period}
.param park2={96.52*period} release2={112.52*period} park3={138.02*period}
.param loss={park3 + 100n} fall=100n tstop={park3 + 500n}
.csparam tstop={tstop}
vclock clock_source 0 pulse(0 {vddd} 0 100p 100p {period/2 - 100p} {period})
rclock clock_source clk 200
vreset rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vpd pd 0 pwl(0 {vddd} {release0} {vddd} {release0 + edge} 0
+ {park1} 0 {park1 + edge} {vddd} {release1} {vddd} {release1 + edge} 0
+ {park2} 0 {park2 + edge} {vddd} {release2} {vddd} {release2 + edge} 0
+ {park3} 0 {park3 + edge} {vddd})
vstandby standby 0 {vddd}
vcode code 0 {vddd}
vddd vddd 0 pwl(0 {vddd} {loss} {vddd} {loss + fall} 0)
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}

xseq clk rst_n pd standby code code code code code code t0 t1 t2 t3 t4 vddd 0
+ en_bias en_biasb en_ota en_otab en_drive en_driveb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ tq0 tqb0 tq1 tqb1 tq2 tqb2 tq3 tqb3 tq4 tqb4 ready readyb sb sbb park parkb sequencer output_delay=0.5n

xdut out iref vdd 0 vddd
+ en_bias en_biasb en_ota en_otab en_drive en_driveb ready readyb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ tq0 tqb0 tq1 tqb1 tq2 tqb2 tq3 tqb3 tq4 tqb4 sb sbb park parkb tautbias

.save i(vout_probe) i(vdd) v(out) v(pd) v(ready) v(park) v(vddd) v(xdut.vcas) v(xdut.g3)

.control
set num_threads=1
shell iverilog -g2012 -o seq.vvp $ROOT/rtl/tautbias_seq.sv
tran 0.1n $&tstop 0 0.5n

let iout = i(vout_probe)
let ivdd = -i(vdd)
let vcas = v(xdut.vcas)
let g3 = v(xdut.g3)
write standby.raw iout ivdd v(out) v(pd) v(ready) v(park) v(vddd) vcas g3

* a transient that stopped early still writes what it has
let last = time[length(time) - 1]
if last < tstop - 1e-9
  echo "standby: the transient stopped at $&last s"
  quit 1
end
.endc

.end
