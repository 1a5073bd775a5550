* model block sweep: OTA output against its drain input around VLOW

.include $ROOT/benches/parts.sp

xiref iref 0 iref_source
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xbias iref en enb ibdac ibota vcas vpre vdd 0 bias
* the DAC, all bits off, loads the bias block's DAC output
vzero zero 0 0
xdac zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd en enb ibdac ioff vsink tap1 tap2 tap3 0 vdd 0 dac

vref ref 0 {drainlevel}
vsense sense 0 {drainlevel}
xota ref sense pass ibota en enb vdd 0 ota
cpass pass 0 100f

.csparam drainlevel={drainlevel}

.control
set num_threads=1
set filetype=binary
let low = drainlevel - 10m
let high = drainlevel + 10m
dc vsense $&low $&high 10u
let vsense = v(sense)
let vpass = v(pass)
write model_ota.raw vsense vpass
.endc
.end
