* Standby known answers: a sink that follows a 2 ns RC node while pd is low, a 5 uA leak while parked
.param tau=2n rfilter=2k leak=5u vcasdip=7m vcasdrift=40k supply=1m lossleft=3u
.param tedge=0.1n trelease=1u tpark1=2u trelease1=2.5u tpark2=3.5u trelease2=4u tpark3=5u
.param tloss=5.3u tstop=5.8u

vpd pd 0 pwl(0 1.2 {trelease} 1.2 {trelease + tedge} 0
+ {tpark1} 0 {tpark1 + tedge} 1.2 {trelease1} 1.2 {trelease1 + tedge} 0
+ {tpark2} 0 {tpark2 + tedge} 1.2 {trelease2} 1.2 {trelease2 + tedge} 0
+ {tpark3} 0 {tpark3 + tedge} 1.2)
vvddd vddd 0 pwl(0 1.2 {tloss} 1.2 {tloss + 100n} 0)

* the drive is 1 while pd is low
bdrive drive 0 v = (1.2 - v(pd))/1.2
rfilter drive node {rfilter}
cfilter node 0 {tau/rfilter}

* 6 mA full scale into an output held at 1 V, the leak while pd is high and
* VDDD is up, and what is left once VDDD is gone
vout out 0 dc 1
gsink out 0 node 0 6m
bleak out 0 i = {leak}*v(pd)/1.2*v(vddd)/1.2 + {lossleft}*(1 - v(vddd)/1.2)

* VCAS dips by vcasdip from 10 to 30 ns after the second release, on a drift
* of vcasdrift volts a second; VDD carries full scale plus a fixed supply
* current
vdip dip 0 pwl(0 0 {trelease2 + 10n} 0 {trelease2 + 11n} {-vcasdip} {trelease2 + 30n} {-vcasdip}
+ {trelease2 + 31n} 0)
bvcas vcas 0 v = 2.2 + {vcasdrift}*time + v(dip)
bvdd ivddnode 0 v = 6m + {supply}

.tran 0.05n {tstop} 0 0.05n

.control
set num_threads=1
set filetype=binary
run
let iout = -i(vout)
let ivdd = v(ivddnode)
write standby.raw iout ivdd v(pd) v(vddd) v(vcas)
.endc
.end
