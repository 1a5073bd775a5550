* tautbias supply current in power-down and at code 63, VCSEL load
.include $ROOT/cells/tautbias.sp
.include $ROOT/benches/parts.sp

.param edge=100p sleep=200n wake=8.2u
.csparam wake={wake}

x1 out iref vdd 0 vddd en_bias en_biasb en_ota en_otab en_drive en_driveb
+ code code_b code code_b code code_b code code_b code code_b code code_b tautbias
xiref iref 0 iref_source
xlaser vld out vcsel
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vld vld 0 {vdd}

* The run starts at code 63, because the operating point of the power-down
* state often fails to converge. The enables then fall in reverse order one
* clock cycle apart (6.43 ns at 155.52 MHz), the code goes to 0, and the wake
* follows the sequencer's spacing (3 and 2 cycles) at code 63.
ven_drive en_drive 0 pwl(0 {vddd} {sleep} {vddd} {sleep+edge} 0 {wake+32.2n} 0 {wake+32.2n+edge} {vddd})
ven_ota en_ota 0 pwl(0 {vddd} {sleep+6.4n} {vddd} {sleep+6.4n+edge} 0 {wake+19.3n} 0 {wake+19.3n+edge} {vddd})
ven_bias en_bias 0 pwl(0 {vddd} {sleep+12.9n} {vddd} {sleep+12.9n+edge} 0 {wake} 0 {wake+edge} {vddd})
vcode code 0 pwl(0 {vddd} {sleep+20n} {vddd} {sleep+20n+edge} 0 {wake-50n} 0 {wake-50n+edge} {vddd})
bcode_b code_b 0 v = {vddd} - v(code)
ben_biasb en_biasb 0 v = {vddd} - v(en_bias)
ben_otab en_otab 0 v = {vddd} - v(en_ota)
ben_driveb en_driveb 0 v = {vddd} - v(en_drive)

* The VCSEL passes only picoamperes in power-down, so OUT would sag below VLD
* by a volt or so. A 1 ohm bench switch (conductance v(hold) in siemens) holds
* it at VLD in power-down, the stress case for the cascodes.
bforce vld out i = v(vld, out)*v(hold)
vhold hold 0 pwl(0 0 {sleep+100n} 0 {sleep+110n} 1 {wake-100n} 1 {wake-90n} 0)

.control
set num_threads=1
save i(vdd) i(vddd) i(vld) v(out) v(x1.drain) v(x1.xsink.mid) v(x1.sinkout)
let stop = wake + 2e-6
tran 10n $&stop
linearize

* averages on the 10 ns grid: power-down over the 2 us before OUT is
* released, running from 1.5 us to 2 us after the wake
let powerdown = time ge wake - 2.1e-6 and time le wake - 0.1e-6
let running = time ge wake + 1.5e-6
let supply = -i(vdd)
let logic = -i(vddd)
let laser = -i(vld)
let pd_ua = 1e6*mean(supply*powerdown)/mean(powerdown)
let vddd_pd_ua = 1e6*mean(logic*powerdown)/mean(powerdown)
let active_ma = 1e3*mean(supply*running)/mean(running)
let vddd_active_ma = 1e3*mean(logic*running)/mean(running)
let iout_ma = 1e3*mean(laser*running)/mean(running)
let m2_vds = v(x1.xsink.mid) - v(x1.drain)
let m3_vds = v(x1.sinkout) - v(x1.xsink.mid)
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
.endc
.end
