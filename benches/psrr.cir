* tautbias supply rejection: VDD to output current at code 63, AC and a ripple in a transient
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param trim=16 ripple_mv=100 ripple_mhz=10
.csparam ripple_mv={ripple_mv}
.csparam ripple_mhz={ripple_mhz}

* running at code 63 with READY high, so every filter is engaged
x1 out iref vdd 0 vddd on off on off on off on off
+ on off on off on off on off on off on off
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 off on off on tautbias
xtrim t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 vddd 0 trim_bits code={trim}
xiref iref 0 iref_source
vdd vdd 0 dc {vdd} ac 1 sin({vdd} {ripple_mv*0.5e-3} {ripple_mhz*1e6} 0 0 0)
vddd vddd 0 {vddd}
von on 0 {vddd}
voff off 0 0

* OUT held by the probe source, as the laser's cathode is at low frequencies
vout out 0 1.5

* Operating points at slow_cold fell back on gmin stepping once the standby
* block and the trim shifters were in place (output bench: 878 s against
* 97 s with the shunt). A 1 pS shunt on every node, as in the burst bench,
* converges them directly and moves no printed figure in its fourth digit.
.options rshunt=1e12

.control
set num_threads=1
set filetype=binary
save i(vout)
op
let idc = -i(vout)
let idc_ma = idc*1e3
echo "iout_ma = $&idc_ma"
set idc_value = $&idc

* small signal, 1 kHz to 100 MHz
ac dec 20 1k 100meg
let sensitivity = abs(i(vout))*1e3
let worst = vecmax(sensitivity)
let dc_sensitivity = sensitivity[0]
let index = 0
let worst_index = 0
while index < length(sensitivity)
  if sensitivity[index] >= worst
    let worst_index = index
  end
  let index = index + 1
end
let worst_mhz = real(frequency[worst_index])*1e-6
echo "psrr_ma_per_v = $&worst"
echo "psrr_mhz = $&worst_mhz"
echo "psrr_dc_ma_per_v = $&dc_sensitivity"
write psrr_ac.raw sensitivity

* ripple: 2 us from the operating point, the last microsecond averaged
tran 2n 3u 2u 2n
let iripple = -i(vout)
let mean = mean(iripple)
let shift_pct = 100*(mean/$idc_value - 1)
let swing_pct = 100*(vecmax(iripple) - vecmin(iripple))/$idc_value
echo "ripple_shift_pct = $&shift_pct"
echo "ripple_pp_pct = $&swing_pct"
let last = time[length(time) - 1]
if last < 2.999u
  echo "psrr: the transient stopped at $&last s"
  quit 1
end
.endc
.end
