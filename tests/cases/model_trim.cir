* model test case: TRIM bits of benches/model/trim_sweep.sp into binary-weighted units, vlow = 95 mV (18 + 3 TRIM / 8) / 24

.param points=32
.csparam points={points}
.include $ROOT/benches/model/trim_sweep.sp

vhigh high 0 3.3
vtrim trim 0 0
xtrim trim tb0 tb1 tb2 tb3 tb4 high 0 trim_sweep
bvlow vlow 0 v = 0.095 / 24 * (18 + 0.375 * (1 - v(tb0) / 3.3) + 0.75 * (1 - v(tb1) / 3.3) +
+ 1.5 * (1 - v(tb2) / 3.3) + 3 * (1 - v(tb3) / 3.3) + 6 * (1 - v(tb4) / 3.3))
vsink vsink 0 2.04
vmaster master 0 1.96

.control
set filetype=binary
let stop = points - 1
dc vtrim 0 $&stop 1
let trim = v(trim)
let vsink = v(vsink)
let vlow = v(vlow)
let master = v(master)
write model_vlow_trim.raw trim vsink vlow master
.endc
.end
