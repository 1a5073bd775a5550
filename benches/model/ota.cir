* model block sweep: OTA output against its drain input around VLOW

.include $ROOT/benches/parts.sp

.include $ROOT/benches/model/references.sp

vref ref 0 {drainlevel}
vsense sense 0 {drainlevel}
xota ref sense pass ibota en enb vdd 0 ota
cpass pass 0 100f

.csparam drainlevel={drainlevel}

.control
set num_threads=1
set filetype=binary
let low = drainlevel - 10m
* half a step past the end, so rounding never drops the last of the 2001 points
let high = drainlevel + 10.005m
dc vsense $&low $&high 10u
let vsense = v(sense)
let vpass = v(pass)
write model_ota.raw vsense vpass
.endc
.end
