* Code sweep up and down with code and iout alone, no level-shifter outputs
vindex index 0 dc 0
bcode code 0 v = v(index) < 63.5 ? v(index) : 127 - v(index)
vout out 0 dc 1
bsink out 0 i = 1m + 5m/63*v(code)

.dc vindex 0 127 1

.control
set num_threads=1
set filetype=binary
run
let iout = -i(vout)
let iearly = iout
write linearity.raw v(code) iout iearly
.endc
.end
