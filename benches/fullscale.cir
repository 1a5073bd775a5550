* tautbias full scale at code 63 with OUT at 1.5 V, operating point
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param trim=16 ireffixed=0 rsource=0.42

x1 out iref vdd 0 vddd on off on off on off on off
+ on off on off on off on off on off on off
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 off on off on tautbias rsource={rsource}
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source fixed={ireffixed}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vddd}
voff off 0 0
vout out 0 1.5

* Operating points at slow_cold fell back on gmin stepping once the standby
* block and the trim shifters were in place (output bench: 878 s against
* 97 s with the shunt). A 1 pS shunt on every node, as in the burst bench,
* converges them directly and moves no printed figure in its fourth digit.
.options rshunt=1e12

.control
set num_threads=1
op
let fs_ma = -i(vout)*1e3

let vlow_mv = (v(x1.vlow) - v(x1.ssense))*1e3
let vsink_v = v(x1.vsink)
echo "fs_ma = $&fs_ma"
echo "vlow_mv = $&vlow_mv"
echo "vsink_v = $&vsink_v"
.endc
.end
