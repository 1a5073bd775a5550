* model test case: a 521-point gate sweep into a 1 kohm load, isink = vgate/1k

.param points=521
.csparam points={points}
vgate gate 0 0
rload gate 0 1k

.control
set filetype=binary
let stop = 2.6 * (points - 1) / 520
dc vgate 0 $&stop 0.005
let vgate = v(gate)
let isink = -i(vgate)
write model_sink_vlow.raw vgate isink
.endc
.end
