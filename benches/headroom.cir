* tautbias at code 63 with OUT held at 0.35 V, and the laser supply that settles OUT there; run by python/tautbias/headroom.py, which sets {trim}
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param trim=16 outlevel=0.35

x1 out iref vdd 0 vddd on off on off on off on off
+ on off on off on off on off on off on off
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 off on off on tautbias
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vddd}
voff off 0 0
vout out 0 {outlevel}

* A copy of the burst bench's VCSEL carries the same current into a node held
* at OUT's level, so the voltage at its anode is the laser supply at which the
* burst bench settles OUT at that level.
flaser anode 0 vout 1
xlaser anode cathode vcsel
vcathode cathode 0 {outlevel}

* As in the trim bench: slow_cold operating points need the 1 pS shunt.
.options rshunt=1e12

.control
set num_threads=1
op
let out_ma = -i(vout)*1e3
let vld_v = v(anode)
echo "headroom_fs_ma = $&out_ma"
echo "headroom_vlaser_v = $&vld_v"
.endc
.end
