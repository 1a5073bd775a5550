tautbias startup: both supplies ramp from zero, then reset release and wake at code 63

.include $ROOT/benches/parts.sp
.include $ROOT/benches/sequencer.sp
.include $ROOT/cells/tautbias.sp

* During the ramp the nodes between off switches float on leakage. With
* the standby block in place the run at slow_cold crawled (4 us of the ramp
* in 15 minutes); a 1 pS shunt on every node, as in the burst bench, brings
* it back to about 3 minutes.
.options rshunt=1e12

* supplies ramp together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vld vld 0 pwl(0 0 10u {vdd})

* loads
xiref iref 0 iref_source
xlaser vld cathode vcsel
vout_probe cathode out 0
cpad out 0 0.3p

* logic stimuli: clock still and reset low during the ramp, PD low, code 63
* The clock starts only after reset is released, because a clocked ramp
* costs minutes of CPU time a corner for nothing.
vclock clock_source 0 pulse(0 {vddd} 10.1u 100p 100p 3.115n 6.430041n)
rclock clock_source clk 200
vreset rst_n 0 pwl(0 0 10.05u 0 10.0501u {vddd})

* The sequencer's outputs come 5 ns after the clock edge, the transient's
* largest step, so d_cosim never cuts a step: with 1 ns the run stopped at
* READY's rise at tt ("timestep too small" at VDDD).
xseq clk rst_n 0 0 vddd vddd vddd vddd vddd vddd 0 0 0 0 vddd vddd 0
+ en_bias en_biasb en_ota en_otab en_drive en_driveb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 ready readyb sb sbb park parkb sequencer output_delay=5n

xdut out iref vdd 0 vddd
+ en_bias en_biasb en_ota en_otab en_drive en_driveb ready readyb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 sb sbb park parkb tautbias

.save i(vout_probe) v(xdut.vlow) v(xdut.ssense)

.control
set num_threads=1
shell iverilog -g2012 -o seq.vvp $ROOT/rtl/tautbias_seq.sv

* Steps are left long during the quiet ramp; the clock edges bound them afterwards.
tran 1n 11.5u 0 5n

let iout = i(vout_probe)
let vlow_sense = v(xdut.vlow) - v(xdut.ssense)
let iout_settled = 0
let vlow_settled = 0
let ramp_peak = -1
meas tran iout_settled avg iout from=11.4u to=11.5u >> measures.txt
meas tran vlow_settled avg vlow_sense from=11.4u to=11.5u >> measures.txt
meas tran ramp_peak max iout from=0 to=10.05u >> measures.txt
if iout_settled = 0 | vlow_settled = 0 | ramp_peak = -1
  echo "startup: settled current, VLOW or the ramp current not measured"
  quit 1
end

* the settled current must hold within 1% over the averaging window
let iout_low = 0
let iout_high = 0
meas tran iout_low min iout from=11.4u to=11.5u >> measures.txt
meas tran iout_high max iout from=11.4u to=11.5u >> measures.txt
if iout_high - iout_low > 0.02*iout_settled
  echo "startup: output still moving in the last 100 ns"
  quit 1
end

let fs_ma = iout_settled*1e3
let vlow_mv = vlow_settled*1e3
let ramp_peak_ua = ramp_peak*1e6
echo "fs_ma = $&fs_ma"
echo "vlow_mv = $&vlow_mv"
echo "ramp_peak_ua = $&ramp_peak_ua"
.endc

.end
