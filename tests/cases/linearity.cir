* Code sweep with a known step and known single-code errors
.param order=0 sweepend=127
.param stepcode=41 stepsize=0.5
.param upcode=20 uperror=0 downcode=50 downerror=0
.param lsb={5m/63}
.param rail=3.3 badindex=-1 badlevel=1.65 badindex2=-1 badlevel2=1.65 ready=1
.param moveindex=-1 moveby=0 moveindex2=-1 moveby2=0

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

* Level-shifter outputs at the rails the code sets, except that hb3 sits at
* badlevel at point badindex and hbias at badlevel2 at point badindex2
.func bit(c, w) {floor((c + 0.5)/w) - 2*floor((c + 0.5)/(2*w))}
vvdd vdd 0 {rail}
bhb0 hb0 0 v = {rail}*bit(v(code), 1)
bhb1 hb1 0 v = {rail}*bit(v(code), 2)
bhb2 hb2 0 v = {rail}*bit(v(code), 4)
bhb3 hb3 0 v = abs(v(index) - {badindex}) < 0.5 ? {badlevel} : {rail}*bit(v(code), 8)
bhb4 hb4 0 v = {rail}*bit(v(code), 16)
bhb5 hb5 0 v = {rail}*bit(v(code), 32)
bhbb0 hbb0 0 v = {rail}*(1 - bit(v(code), 1))
bhbb1 hbb1 0 v = {rail}*(1 - bit(v(code), 2))
bhbb2 hbb2 0 v = {rail}*(1 - bit(v(code), 4))
bhbb3 hbb3 0 v = {rail}*(1 - bit(v(code), 8))
bhbb4 hbb4 0 v = {rail}*(1 - bit(v(code), 16))
bhbb5 hbb5 0 v = {rail}*(1 - bit(v(code), 32))
bhbias hbias 0 v = abs(v(index) - {badindex2}) < 0.5 ? {badlevel2} : {rail}
vhota hota 0 {rail}
vhdrive hdrive 0 {rail}
vhready hready 0 {rail*ready}
vhbiasb hbiasb 0 0
vhotab hotab 0 0
vhdriveb hdriveb 0 0
vhreadyb hreadyb 0 {rail*(1 - ready)}

* current earlier in the hold: iout less moveby at point moveindex and less
* moveby2 at point moveindex2
bmove move 0 v = (abs(v(index) - {moveindex}) < 0.5 ? {moveby} : 0) + (abs(v(index) - {moveindex2}) < 0.5 ? {moveby2} : 0)

.dc vindex 0 {sweepend} 1

.control
set num_threads=1
set filetype=binary
run
let iout = -i(vout)
let iearly = iout - v(move)
write linearity.raw v(code) iout iearly v(vdd) v(hb0) v(hb1) v(hb2) v(hb3) v(hb4) v(hb5)
+ v(hbb0) v(hbb1) v(hbb2) v(hbb3) v(hbb4) v(hbb5) v(hbias) v(hbiasb) v(hota) v(hotab)
+ v(hdrive) v(hdriveb) v(hready) v(hreadyb)
.endc
.end
