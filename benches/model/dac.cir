* model block sweep: DAC gate voltage and taps against code, VLOW against TRIM

.include $ROOT/benches/parts.sp
.include $ROOT/benches/model/trim_sweep.sp

* references and DAC, running, string foot and VLOW return at ground
xiref iref 0 iref_source scale={irefscale}
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xbias iref en enb ibdac ibota vcas vpre vdd 0 bias
xvlow vlow 0 ibdac ioffr en enb tb0 tb1 tb2 tb3 tb4 vdd 0 vlow
xoffset ioff ioffr ibdac en enb vdd 0 offset
xdac b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 en enb en enb ibdac ioff vsink tap1 tap2 tap3 0 vdd 0 dac

* code bits from one swept voltage, at the level shifters' output levels
vcode code 0 0
bb0 b0 0 v = {vdd} * (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
bb1 b1 0 v = {vdd} * (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bb2 b2 0 v = {vdd} * (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bb3 b3 0 v = {vdd} * (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bb4 b4 0 v = {vdd} * (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bb5 b5 0 v = {vdd} * (floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bbb0 bb0 0 v = {vdd} - v(b0)
bbb1 bb1 0 v = {vdd} - v(b1)
bbb2 bb2 0 v = {vdd} - v(b2)
bbb3 bb3 0 v = {vdd} - v(b3)
bbb4 bb4 0 v = {vdd} - v(b4)
bbb5 bb5 0 v = {vdd} - v(b5)

* TRIM from a second swept voltage, nominal 16 for the code sweep
vtrim trim 0 16
xtrim trim tb0 tb1 tb2 tb3 tb4 vdd 0 trim_sweep

.control
set num_threads=1
set filetype=binary
dc vcode 0 63 1
let code = v(code)
let vsink = v(vsink)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap3 = v(tap3)
let vlow = v(vlow)
write model_dac.raw code vsink tap1 tap2 tap3 vlow

* VLOW against TRIM at code 63
alter vcode dc = 63
dc vtrim 0 31 1
let trim = v(trim)
let vsink = v(vsink)
let vlow = v(vlow)
let master = v(ibdac)
write model_vlow_trim.raw trim vsink vlow master
.endc
.end
