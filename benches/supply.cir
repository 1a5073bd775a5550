* tautbias supply current in power-down and at code 63, output after a VDDD loss, VCSEL load
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param edge=100p sleep=200n wake=8.2u loss=10.4u fall=100n
.csparam wake={wake}
.csparam loss={loss}
.csparam fall={fall}

x1 out iref vdd 0 vddd_ip en_bias en_biasb en_ota en_otab en_drive en_driveb ready readyb
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
+ low lowb low lowb low lowb low lowb t4 tb4 low lowb low lowb tautbias
xiref iref 0 iref_source
xlaser vld out vcsel
vdd vdd 0 {vdd}
vld vld 0 {vdd}

* VDDD is lost at the end of the run, while the part is at code 63
vddd vddd 0 pwl(0 {vddd} {loss} {vddd} {loss+fall} 0)
vddd_meter vddd vddd_ip 0

* All nine level shifters turn over at once when VDDD falls, and every block
* shuts down with them between source breakpoints. With second-order gear the
* run stopped there with "timestep too small" at some corners and step
* limits, so the deck integrates with backward Euler (pd_ua moves by 10 pA).
* Its figures are averages and levels, so the truncation error is loosened
* (trtol 50 against 7): at slow_cold the run took 16278 Newton iterations
* instead of 43757. At tt, slow_cold and fast_hot every figure stayed within
* 0.01% but vddd_loss_ua, which moved by up to 0.5% (0.1232 to 0.1238 uA at
* fast_hot, against a limit of 10 uA).
.options maxord=1 trtol=50

* At fast_hot the power-down step stopped with "timestep too small" at the
* laser's junction once the standby block was in place. A 1 pS shunt on
* every node and junctions' gmin of 10 pS, as in the burst bench, carry it.
.options rshunt=1e12 gmin=1e-11

* The run starts at code 63, because the operating point of the power-down
* state often fails to converge. The enables then fall in reverse order one
* clock cycle apart (6.43 ns at 155.52 MHz), the code goes to 0, and the wake
* follows the sequencer's spacing (1 and 6 cycles) at code 63. READY falls
* with EN_DRIVE and rises 17 cycles after it.
vdrive drive 0 pwl(0 {vddd} {sleep} {vddd} {sleep+edge} 0 {wake+45.0n} 0 {wake+45.0n+edge} {vddd})
vota ota 0 pwl(0 {vddd} {sleep+6.4n} {vddd} {sleep+6.4n+edge} 0 {wake+6.43n} 0 {wake+6.43n+edge} {vddd})
vbias bias 0 pwl(0 {vddd} {sleep+12.9n} {vddd} {sleep+12.9n+edge} 0 {wake} 0 {wake+edge} {vddd})
vready ready_reg 0 pwl(0 {vddd} {sleep} {vddd} {sleep+edge} 0 {wake+154.3n} 0 {wake+154.3n+edge} {vddd})
vcode code 0 pwl(0 {vddd} {sleep+20n} {vddd} {sleep+20n+edge} 0 {wake-50n} 0 {wake-50n+edge} {vddd})

* output buffers on VDDD, as in benches/sequencer.sp
* The sources above stand for the sequencer's registers and keep their level
* when VDDD falls, but the cells' outputs collapse with their supply.
xbias en_bias bias vddd 0 sg13g2_buf_1
xbiasb en_biasb bias vddd 0 sg13g2_inv_1
xota en_ota ota vddd 0 sg13g2_buf_1
xotab en_otab ota vddd 0 sg13g2_inv_1
xdrive en_drive drive vddd 0 sg13g2_buf_1
xdriveb en_driveb drive vddd 0 sg13g2_inv_1
xready ready ready_reg vddd 0 sg13g2_buf_1
xreadyb readyb ready_reg vddd 0 sg13g2_inv_1
xq0 q0 code vddd 0 sg13g2_buf_1
xqb0 qb0 code vddd 0 sg13g2_inv_1
xq1 q1 code vddd 0 sg13g2_buf_1
xqb1 qb1 code vddd 0 sg13g2_inv_1
xq2 q2 code vddd 0 sg13g2_buf_1
xqb2 qb2 code vddd 0 sg13g2_inv_1
xq3 q3 code vddd 0 sg13g2_buf_1
xqb3 qb3 code vddd 0 sg13g2_inv_1
xq4 q4 code vddd 0 sg13g2_buf_1
xqb4 qb4 code vddd 0 sg13g2_inv_1
xq5 q5 code vddd 0 sg13g2_buf_1
xqb5 qb5 code vddd 0 sg13g2_inv_1
xt4 t4 code vddd 0 sg13g2_buf_1
xtb4 tb4 code vddd 0 sg13g2_inv_1

* TRIM at 16 (its other bits low, as the code register's), standby off
vzero zero 0 0
xlow low zero vddd 0 sg13g2_buf_1
xlowb lowb zero vddd 0 sg13g2_inv_1

* The VCSEL passes only picoamperes in power-down, so OUT would sag below VLD
* by a volt or so. A 1 ohm bench switch (conductance v(hold) in siemens) holds
* it at VLD in power-down, the stress case for the cascodes.
bforce vld out i = v(vld, out)*v(hold)
vhold hold 0 pwl(0 0 {sleep+100n} 0 {sleep+110n} 1 {wake-100n} 1 {wake-90n} 0)

.control
set num_threads=1
save i(vdd) i(vddd_meter) i(vld) v(out) v(x1.drain) v(x1.mid) v(x1.sinkout)
let loss_end = loss + fall
let stop = loss_end + 1.1e-6
tran 10n $&stop
let end_time = time[length(time) - 1]
if end_time < stop - 1e-9
  echo "supply: transient stopped at $&end_time s"
  quit 1
end
linearize

* averages on the 10 ns grid: power-down over the 2 us before OUT is
* released, running from 1.5 us to 2 us after the wake
let powerdown = time ge wake - 2.1e-6 and time le wake - 0.1e-6
let running = time ge wake + 1.5e-6 and time le wake + 2e-6
let supply = -i(vdd)
let logic = i(vddd_meter)
let laser = -i(vld)
let pd_ua = 1e6*mean(supply*powerdown)/mean(powerdown)
let vddd_pd_ua = 1e6*mean(logic*powerdown)/mean(powerdown)
let active_ma = 1e3*mean(supply*running)/mean(running)
let vddd_active_ma = 1e3*mean(logic*running)/mean(running)
let iout_ma = 1e3*mean(laser*running)/mean(running)
let m2_vds = v(x1.mid) - v(x1.drain)
let m3_vds = v(x1.sinkout) - v(x1.mid)
let m2_vds_max_pd = vecmax(m2_vds*powerdown)
let m3_vds_max_pd = vecmax(m3_vds*powerdown)
let vout_pd = vecmax(v(out)*powerdown)
echo "pd_ua = $&pd_ua"
echo "vddd_pd_ua = $&vddd_pd_ua"
echo "active_ma = $&active_ma"
echo "vddd_active_ma = $&vddd_active_ma"
echo "iout_ma = $&iout_ma"
echo "m2_vds_max_pd = $&m2_vds_max_pd"
echo "m3_vds_max_pd = $&m3_vds_max_pd"
echo "vout_pd = $&vout_pd"

* VDDD loss: output current 1 us after VDDD reaches 0 V, and when it first
* falls below 10 uA, from the start of the VDDD edge
let loss_check = loss_end + 1e-6
let loss_current = -1
meas tran loss_current find laser at=$&loss_check >> measures.txt
if loss_current = -1
  echo "supply: output current after the VDDD loss not measured"
  quit 1
end
let vddd_loss_ua = 1e6*abs(loss_current)
echo "vddd_loss_ua = $&vddd_loss_ua"

* The off time is taken on the grid rather than by meas, because a measure
* that finds no crossing voids the whole run.
let dark = (time ge loss) and (laser lt 10e-6)
let off_time = vecmin(time*dark + (1 - dark))
if off_time ge 1
  echo "supply: output current still above 10 uA at the end of the run"
else
  let vddd_loss_off_ns = 1e9*(off_time - loss)
  echo "vddd_loss_off_ns = $&vddd_loss_off_ns"
end
.endc
.end
