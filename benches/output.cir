* tautbias output characteristic and output resistance at code 63
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param trim=16

x1 out iref vdd 0 vddd high low high low high low high low
+ high low high low high low high low high low high low
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 low high low high tautbias
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vhigh high 0 {vddd}
vlow low 0 0
vforce out 0 dc 1.5 ac 1

* Operating points at slow_cold fell back on gmin stepping once the standby
* block and the trim shifters were in place (output bench: 878 s against
* 97 s with the shunt). A 1 pS shunt on every node, as in the burst bench,
* converges them directly and moves no printed figure in its fourth digit.
.options rshunt=1e12

.control
set num_threads=1
set filetype=binary
save v(out) i(vforce) v(x1.drain) v(x1.mid) v(x1.sinkout)

* large signal, and the stress on the cascodes up to 3.6 V
dc vforce 0 3.6 0.01
let vout = v(out)
let iout = -i(vforce)
write output_sweep.raw vout iout
let m2_vds = v(x1.mid) - v(x1.drain)
let m3_vds = v(x1.sinkout) - v(x1.mid)
let m2_vds_max = vecmax(m2_vds)
let m3_vds_max = vecmax(m3_vds)
echo "m2_vds_max = $&m2_vds_max"
echo "m3_vds_max = $&m3_vds_max"

* small signal at 100 Hz, one operating point a bias
set biases = ( 0.6 0.8 1.0 1.5 2.0 2.5 )
set resistances = ""
foreach bias $biases
  alter vforce dc = $bias
  ac lin 1 100 100
  let resistance = -1/real(i(vforce))
  set resistances = ( $resistances "$&resistance" )
end
setplot new
compose vbias values $biases
compose rout values $resistances
write output_rout.raw vbias rout
.endc
.end
