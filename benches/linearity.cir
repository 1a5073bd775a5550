* tautbias linearity: operating points at codes 0 to 63, and back with passes=2
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param trim=16 hold=10u edge=100p lag=1n skew=25p start=400n pad=100n rsource=0.42 irefscale=1 passes=1
.csparam hold={hold}
.csparam start={start}
.csparam passes={passes}
.csparam vddd={vddd}

x1 out iref vdd 0 vddd on off on off on off on off
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 off on off on tautbias rsource={rsource}
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source scale={irefscale}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vout out 0 1.5

* enables and READY asserted from the start, at code 0
* One pass up is the default. Every point is held against its neighbours and
* the level shifters' rails, which catch a point in a second state, and the
* down pass (passes=2, 128 points) doubles the run time of the 24 sign-off
* runs.
von on 0 {vddd}
voff off 0 0

* operating points by growing time steps
* A dc sweep or an op at each code does not work here: ngspice's Newton step
* from one code's solution to the next failed at about half the codes, and
* each failure restarts from zero with gmin stepping (about 1000 iterations,
* 3 s at tt). So each code is held for 10 us with a loose truncation error:
* the step grows from the edge to a fifth of the hold and the part comes to
* rest from the previous code's solution. The post script checks that the
* current no longer moves over the second half of each hold, so each sample
* is the code's operating point. With the truncation error wholly out of the
* step control (trtol 1e4) mismatch sample 17 at tt stopped with "timestep
* too small" at the VDDD detector's node late in the down pass.
.option trtol=100
* Newton's relative tolerance is 1e-3 here, against the configuration's 1e-4:
* each point is judged only once the part has come to rest. The sweep's
* figures moved by less than 1e-4 LSB and it ran about a quarter faster
* (tt, and slow_cold with IREF 3% low).
.option reltol=1e-3
* Once the top level held 18 level shifters, mismatch sample 14 at tt
* stopped with "timestep too small" at the VDDD detector's node, whose only
* paths are a 0.4 uA pMOS and off channels. A 1 pS shunt on every node, as in
* the burst bench, carries it through.
.options rshunt=1e12

* Code n is held from start + n*hold. Bit k counts up through step 63 and
* then follows the complement of the count, which steps the codes back down.
* Both waveforms are high at the switch-over, half a step before step 64.
* Each source stops after its own pass, and bit k's edges come lag + k*skew
* after the step boundary, so no two sources put a breakpoint at one instant.
vup0 up0 0 pulse(0 {vddd} {start+hold+lag} {edge} {edge} {hold-edge} {2*hold} 32)
vup1 up1 0 pulse(0 {vddd} {start+2*hold+lag+skew} {edge} {edge} {2*hold-edge} {4*hold} 16)
vup2 up2 0 pulse(0 {vddd} {start+4*hold+lag+2*skew} {edge} {edge} {4*hold-edge} {8*hold} 8)
vup3 up3 0 pulse(0 {vddd} {start+8*hold+lag+3*skew} {edge} {edge} {8*hold-edge} {16*hold} 4)
vup4 up4 0 pulse(0 {vddd} {start+16*hold+lag+4*skew} {edge} {edge} {16*hold-edge} {32*hold} 2)
vup5 up5 0 pulse(0 {vddd} {start+32*hold+lag+5*skew} {edge} {edge} {32*hold-edge} {64*hold} 1)
vdown0 down0 0 pulse({vddd} 0 {start+65*hold+lag} {edge} {edge} {hold-edge} {2*hold} 32)
vdown1 down1 0 pulse({vddd} 0 {start+66*hold+lag+skew} {edge} {edge} {2*hold-edge} {4*hold} 16)
vdown2 down2 0 pulse({vddd} 0 {start+68*hold+lag+2*skew} {edge} {edge} {4*hold-edge} {8*hold} 8)
vdown3 down3 0 pulse({vddd} 0 {start+72*hold+lag+3*skew} {edge} {edge} {8*hold-edge} {16*hold} 4)
vdown4 down4 0 pulse({vddd} 0 {start+80*hold+lag+4*skew} {edge} {edge} {16*hold-edge} {32*hold} 2)
vdown5 down5 0 pulse({vddd} 0 {start+96*hold+lag+5*skew} {edge} {edge} {32*hold-edge} {64*hold} 1)
bq0 q0 0 v = time < {start+63.5*hold} ? v(up0) : v(down0)
bq1 q1 0 v = time < {start+63.5*hold} ? v(up1) : v(down1)
bq2 q2 0 v = time < {start+63.5*hold} ? v(up2) : v(down2)
bq3 q3 0 v = time < {start+63.5*hold} ? v(up3) : v(down3)
bq4 q4 0 v = time < {start+63.5*hold} ? v(up4) : v(down4)
bq5 q5 0 v = time < {start+63.5*hold} ? v(up5) : v(down5)
bqb0 qb0 0 v = {vddd} - v(q0)
bqb1 qb1 0 v = {vddd} - v(q1)
bqb2 qb2 0 v = {vddd} - v(q2)
bqb3 qb3 0 v = {vddd} - v(q3)
bqb4 qb4 0 v = {vddd} - v(q4)
bqb5 qb5 0 v = {vddd} - v(q5)

* breakpoints around each step boundary
* With the step free to double, Newton went off on long steps and the
* shorter retries never recovered ("timestep too small"): on a 2 us step cut
* to a sliver to land on an edge (codes 13 and 49 at tt), and on a step of
* about 1 ns a few ns after an edge, while the level shifters and the DAC
* switch (mismatch samples 10 and 15 at tt, and 20 with trtol 100). This
* marker's corners hold the step short from just after each bit-0 edge to
* 16 ns after it, and bring it down over the last pad of each hold. With
* only the corners at 4 and 16 ns, and Newton's looser tolerance, both runs
* with IREF 3% off at slow_cold stopped with "timestep too small" at the
* VDDD detector's node at code 16.
vmark mark 0 pwl(0 0 {lag+skew/2} 1 {lag+0.5n} 0 {lag+1n} 1 {lag+2n} 0 {lag+3n} 1 {lag+4n} 0
+ {lag+6n} 1 {lag+8n} 0 {lag+12n} 1 {lag+16n} 0 {hold-pad} 1 {hold-pad/2} 0 {hold} 1) td={start} r=0
rmark mark 0 1meg

.control
set num_threads=1
set filetype=binary
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) i(vout) i(vdd) v(vdd) v(x1.vsink)
+ v(x1.hb0) v(x1.hb1) v(x1.hb2) v(x1.hb3) v(x1.hb4) v(x1.hb5)
+ v(x1.hbb0) v(x1.hbb1) v(x1.hbb2) v(x1.hbb3) v(x1.hbb4) v(x1.hbb5)
+ v(x1.hbias) v(x1.hbiasb) v(x1.hota) v(x1.hotab)
+ v(x1.hdrive) v(x1.hdriveb) v(x1.hready) v(x1.hreadyb)

let half = $&hold/2
let stop = $&start + 64*$&passes*$&hold
let maxstep = $&hold/5
tran $&half $&stop 0 $&maxstep
linearize

* each code at the end of its hold, 400 ns before the next edge, and the
* current half a hold earlier
let points = 64*$&passes
let first = 2*floor($&start/$&hold + 1.5)
let rail = v(vdd)
foreach name code iout iearly isupply vsink vdd hb0 hb1 hb2 hb3 hb4 hb5 hbb0 hbb1 hbb2 hbb3 hbb4 hbb5 hbias hbiasb hota hotab hdrive hdriveb hready hreadyb
  let sample_{$name} = vector(points)
end
let slot = 0
while slot < points
  let at = first + 2*slot
  let sample_code[slot] = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let sample_code[slot] = sample_code[slot] + weight*(v(q$bit)[at] gt $&vddd/2)
    let weight = 2*weight
  end
  let sample_iout[slot] = -i(vout)[at]
  let sample_iearly[slot] = -i(vout)[at - 1]
  let sample_isupply[slot] = -i(vdd)[at]
  let sample_vsink[slot] = v(x1.vsink)[at]
  let sample_vdd[slot] = rail[at]
  foreach node hb0 hb1 hb2 hb3 hb4 hb5 hbb0 hbb1 hbb2 hbb3 hbb4 hbb5 hbias hbiasb hota hotab hdrive hdriveb hready hreadyb
    let sample_{$node}[slot] = v(x1.{$node})[at]
  end
  let slot = slot + 1
end
set sampled = $curplot
setplot new
foreach name code iout iearly isupply vsink vdd hb0 hb1 hb2 hb3 hb4 hb5 hbb0 hbb1 hbb2 hbb3 hbb4 hbb5 hbias hbiasb hota hotab hdrive hdriveb hready hreadyb
  let {$name} = {$sampled}.sample_{$name}
end
write linearity.raw code iout iearly isupply vsink vdd hb0 hb1 hb2 hb3 hb4 hb5 hbb0 hbb1 hbb2 hbb3 hbb4 hbb5
+ hbias hbiasb hota hotab hdrive hdriveb hready hreadyb
.endc
.end
