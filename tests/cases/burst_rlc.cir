* Ringing wake: the sink follows the capacitor of a series RLC
.param inductance=1u capacitance=100p rdamping=60
.param trelease=1u treassert=2u tedge=10p tstop=2.5u

vpd pd 0 pwl(0 1.2 {trelease} 1.2 {trelease + tedge} 0 {treassert} 0 {treassert + tedge} 1.2)
bdrive drive 0 v = (1.2 - v(pd))/1.2
ldamping drive mid {inductance}
rdamping mid node {rdamping} ; damping 0.3, so 37.2% overshoot at 15.9 MHz
cdamping node 0 {capacitance}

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
