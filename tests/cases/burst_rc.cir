* First-order wake: the sink follows an RC node released by pd
.param tau=20n rfilter=2k
.param pdstart=1.2 pdreleased=0 trelease=1u treassert=2u tedge=0.1n tstop=2.5u
.param pdlast=1.2 tlast=10u

* pd moves from pdstart to pdreleased at trelease, back at treassert and to
* pdlast at tlast
vpd pd 0 pwl(0 {pdstart} {trelease} {pdstart} {trelease + tedge} {pdreleased}
+ {treassert} {pdreleased} {treassert + tedge} {pdstart} {tlast} {pdstart} {tlast + tedge} {pdlast})

* The drive is 1 while pd is low, so the RC node charges after release
bdrive drive 0 v = (1.2 - v(pd))/1.2
rfilter drive node {rfilter}
cfilter node 0 {tau/rfilter} ; 1% band reached tau*ln(100) after release

* 6 mA full scale sunk from an output held at 1 V
vout out 0 dc 1
gsink out 0 node 0 6m

.tran 0.05n {tstop} 0 0.05n

.control
set num_threads=1
set filetype=binary
run
let iout = -i(vout)
write burst.raw iout v(pd)
.endc
.end
