* Code sweep with a known step and known single-code errors
.param order=0 sweepend=127
.param stepcode=41 stepsize=0.5
.param upcode=20 uperror=0 downcode=50 downerror=0
.param lsb={5m/63}

* order 0 sweeps codes up then down (128 points), order 1 down only (64 points)
vindex index 0 dc 0
bcode code 0 v = {order} == 0 ? (v(index) < 63.5 ? v(index) : 127 - v(index)) : 63 - v(index)
bup up 0 v = ({order} == 0 && v(index) < 63.5) ? 1 : 0

* Sink current in units of the nominal LSB above 1 mA
vout out 0 dc 1
bsink out 0 i = 1m + {lsb}*(v(code)
+ + (v(code) > {stepcode} - 0.5 ? {stepsize} : 0)
+ + (v(up) > 0.5 && abs(v(code) - {upcode}) < 0.5 ? {uperror} : 0)
+ + (v(up) < 0.5 && abs(v(code) - {downcode}) < 0.5 ? {downerror} : 0))

.dc vindex 0 {sweepend} 1

.control
set num_threads=1
set filetype=binary
run
let iout = -i(vout)
write linearity.raw v(code) iout
.endc
.end
