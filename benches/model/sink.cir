* model block sweep: M1 group against gate voltage at VDS = VLOW and around it, and M2

.include $ROOT/benches/parts.sp

.include $ROOT/benches/model/references.sp

* gate and taps at the string ratios of the DAC sweep
vgate gate 0 1
etap1 gtap1 0 gate 0 {ratio1}
etap2 gtap2 0 gate 0 {ratio2}
etap3 gtap3 0 gate 0 {ratio3}
vdrain drain 0 {drainlevel}
vpass pass 0 0
vout out 0 1.5
xsink out drain 0 pass vcas vpre gate gtap1 gtap2 gtap3 vdd 0 vdd 0 0 mid sink

.csparam drainlevel={drainlevel}
.csparam gatefs={gatefs}

.control
set num_threads=1
set filetype=binary

* M1 group, M2 off, at VLOW and 2 mV below it
dc vgate 0 2.6 0.005
let vgate = v(gate)
let isink = -i(vdrain)
write model_sink_vlow.raw vgate isink
let below = drainlevel - 2m
alter vdrain dc = $&below
dc vgate 0 2.6 0.005
let vgate = v(gate)
let isink = -i(vdrain)
write model_sink_below.raw vgate isink

* M1 group near the full-scale gate against drain voltage, for the TRIM codes:
* 41 drain levels from 0.6 to 1.4 of VLOW, 9 gates from 0.96 to 1.04 of full
* scale, each stop half a step past the end so that rounding keeps the last point
let drainlow = 0.6 * drainlevel
let drainhigh = 1.41 * drainlevel
let drainstep = 0.02 * drainlevel
let gatelow = 0.96 * gatefs
let gatehigh = 1.045 * gatefs
let gatestep = 0.01 * gatefs
dc vdrain $&drainlow $&drainhigh $&drainstep vgate $&gatelow $&gatehigh $&gatestep
let vgate = v(gate)
let vdrain = v(drain)
let isink = -i(vdrain)
write model_sink_trim.raw vgate vdrain isink

* M2 against its gate, drain held at VLOW, M1 group at full scale
alter vdrain dc = $&drainlevel
alter vgate dc = $&gatefs
dc vpass 0.2 2.4 0.002
let vpass = v(pass)
let ipass = -i(vout)
write model_pass.raw vpass ipass
.endc
.end
