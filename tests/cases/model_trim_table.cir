* model test case: a grid of 9 gate by 41 drain voltages into a current source, isink = 50 mS/V vgate vdrain

.param gates=9
.csparam gates={gates}
vgate gate 0 2
vdrain drain 0 0.095
bsink drain 0 i = 0.05 * v(gate) * v(drain)

.control
set filetype=binary
let gatehigh = 1.9 + 0.025 * (gates - 1) + 0.0125
dc vdrain 0.057 0.13395 0.0019 vgate 1.9 $&gatehigh 0.025
let vgate = v(gate)
let vdrain = v(drain)
let isink = -i(vdrain)
write model_sink_trim.raw vgate vdrain isink
.endc
.end
