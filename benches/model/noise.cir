* model noise run: output current noise of the whole circuit at code 63

.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param trim=16

x1 out iref vdd 0 vddd on off on off on off on off
+ on off on off on off on off on off on off
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 off on off on tautbias
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source
vdd vdd 0 dc {vdd} ac 1
vddd vddd 0 {vddd}
von on 0 {vddd}
voff off 0 0

* output current as a voltage, 1 V per A, through a noiseless sensor
vout out 0 1.5
hsense sense 0 vout 1

.control
set num_threads=1
set filetype=binary
op
let iout = -i(vout)
print iout > operating_point.txt
noise v(sense) vdd dec 20 10k 100meg 1
setplot noise1
write model_noise.raw frequency onoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc
.end
