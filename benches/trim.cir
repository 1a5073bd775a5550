* tautbias full scale at code 63 and one TRIM code, OUT at 1.5 V, operating point; run by python/tautbias/trim.py, which sets {trim}
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

x1 out iref vdd 0 vddd on off on off on off on off
+ on off on off on off on off on off on off
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 off on off on tautbias
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source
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
echo "trim_fs_ma = $&fs_ma"
echo "trim_vlow_mv = $&vlow_mv"
.endc
.end
