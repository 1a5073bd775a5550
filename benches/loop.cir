* Drain regulation loop gain, broken at VPASS (Tian's double injection)
.param code=63 trim=16
.csparam code={code}

.include $ROOT/benches/parts.sp

vdd vdd 0 {vdd}
vld vld 0 {vdd}
xiref iref 0 iref_source
xlaser vld out vcsel

* running state: the VDD-domain enables driven directly
vhbias hbias 0 {vdd}
vhbiasb hbiasb 0 0
vhota hota 0 {vdd}
vhotab hotab 0 0
vhdrive hdrive 0 {vdd}
vhdriveb hdriveb 0 0

* code bits and complements from {code}
vhb0 hb0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vhb1 hb1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vhb2 hb2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vhb3 hb3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vhb4 hb4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vhb5 hb5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vhbb0 hbb0 0 {vdd*(1-floor(code/1)+2*floor(code/2))}
vhbb1 hbb1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vhbb2 hbb2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vhbb3 hbb3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vhbb4 hbb4 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vhbb5 hbb5 0 {vdd*(1-floor(code/32)+2*floor(code/64))}

* leaf blocks, wired as in the top level
xbias iref hbias hbiasb ibdac ibota vcas vpre vdd 0 bias
xvlow vlow ssense ibdac ioffr hbias hbiasb htb0 htb1 htb2 htb3 htb4 vdd 0 vlow
xtrim ht0 htb0 ht1 htb1 ht2 htb2 ht3 htb3 ht4 htb4 vdd 0 trim_bits code={trim}
xoffset ioff ioffr ibdac hbias hbiasb vdd 0 offset
xdac hb0 hb1 hb2 hb3 hb4 hb5 hbb0 hbb1 hbb2 hbb3 hbb4 hbb5 hbias hbiasb hbias hbiasb ibdac ioff vsink tap1 tap2 tap3 ssense vdd 0 dac
xota vlow drain vdrive ibota hota hotab vdd 0 ota
xsink sinkout drain ssense vpass vcas vpre vsink tap1 tap2 tap3 hdrive hdriveb hota hotab 0 mid sink
rsource ssense 0 0.42  ; metal outside the sink, as in the top level
rout sinkout out 1.995
cdrain drain 0 100f
cvpass vpass 0 100f

* loop probe between the OTA output (vdrive) and M2's gate (vpass): a voltage
* source in series and a current source into vpass, each driven in its own AC run
vprobe vpass vdrive dc 0 ac 0
iprobe 0 vpass dc 0 ac 0

* Operating points at slow_cold fell back on gmin stepping once the standby
* block and the trim shifters were in place (output bench: 878 s against
* 97 s with the shunt). A 1 pS shunt on every node, as in the burst bench,
* converges them directly and moves no printed figure in its fourth digit.
.options rshunt=1e12

.control
set num_threads=1
set filetype=binary
save vpass i(vprobe) i(vld) vsink drain vlow
op

* operating point: a loop in a wrong state could still show a good margin
let m1_ma = -i(vld)*1e3
let vsink_v = v(vsink)
let sense_mv = (v(drain) - v(vlow))*1e3
let expected_ma = 1.4 + 4.6*code/63
echo "m1_ma = $&m1_ma"
echo "vsink_v = $&vsink_v"
echo "sense_mv = $&sense_mv"
if m1_ma < 0.7*expected_ma | m1_ma > 1.3*expected_ma | vsink_v < 0.6 | vsink_v > 2.8 | abs(sense_mv) > 10
  echo "loop: operating point outside its sane range (M1 current, VSINK or SENSE - VLOW)"
  quit 1
end

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 10 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1k 10g

* Tian's loop gain from the two runs, signed so that closed loop = T/(1+T)
let v1 = ac1.v(vpass)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(vpass)
let i2 = ac2.i(vprobe)
let tloop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
write loop.raw tloop
.endc
.end
