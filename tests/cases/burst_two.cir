* Two wakes with known answers: sink current, READY, drive enable, VLOW and bias line
.param release1=0.3u release2=1.5u burst=0.6u tedge=0.1n tstop=2.2u
.param tau1=20n tau2=30n ring1=0 ring2=0 omega1=1e8 omega2=1e8 fs1=6m fs2=5m
.param drive1=40n drive2=60n ready1=150n ready2=150n ready1high=1.2 ready2high=1.2
.param ramp=100n vlowset=0.1 vlowstart1=0 vlowstart2=0.2 biasset=2.4 biasstart1=2.5 biasstart2=2.35
.param vlaser=3.3 rlaser=200 off1=5n off2=5n fall1=2n fall2=2n
.param gateerr1=0.5m gateerr2=-0.2m tapbump1=0.3m tapbump2=-0.8m bump=300n

* Step response from t = 0: first order with time constant tau for ring = 0,
* second order with decay 1/tau and ringing at omega for ring = 1
.func rise(t, tau, omega, ring) {u(t)*(1 - exp(-max(t, 0)/tau)
+ *(ring*(cos(omega*t) + sin(omega*t)/(omega*tau)) + 1 - ring))}

* Turn-off from start: first order with time constant tau
.func fall(t, start, tau) {(1 - u(t - start)*(1 - exp(-max(t - start, 0)/tau)))}

* pd falls through its midpoint at release1 and release2, rises burst later
vpd pd 0 pwl(0 1.2 {release1 - tedge/2} 1.2 {release1 + tedge/2} 0
+ {release1 + burst - tedge/2} 0 {release1 + burst + tedge/2} 1.2
+ {release2 - tedge/2} 1.2 {release2 + tedge/2} 0
+ {release2 + burst - tedge/2} 0 {release2 + burst + tedge/2} 1.2)

* each burst's current holds for off past the rise of pd and then decays with
* fall, drawn from the laser supply through rlaser, so OUT settles at
* vlaser - rlaser*fs
vlaser supply 0 dc {vlaser}
rlaser supply out {rlaser}
bsink out 0 i = {fs1}*rise(time - {release1}, {tau1}, {omega1}, {ring1})*fall(time, {release1 + burst + off1}, {fall1})
+ + {fs2}*rise(time - {release2}, {tau2}, {omega2}, {ring2})*fall(time, {release2 + burst + off2}, {fall2})

* READY and the drive enable pass their midpoints ready and drive after each release
vready ready 0 pwl(0 0 {release1 + ready1 - tedge/2} 0 {release1 + ready1 + tedge/2} {ready1high}
+ {release1 + burst + 5n} {ready1high} {release1 + burst + 5n + tedge} 0
+ {release2 + ready2 - tedge/2} 0 {release2 + ready2 + tedge/2} {ready2high}
+ {release2 + burst + 5n} {ready2high} {release2 + burst + 5n + tedge} 0)
vdrive hdrive 0 pwl(0 0 {release1 + drive1 - tedge/2} 0 {release1 + drive1 + tedge/2} 3.3
+ {release1 + burst + 5n} 3.3 {release1 + burst + 5n + tedge} 0
+ {release2 + drive2 - tedge/2} 0 {release2 + drive2 + tedge/2} 3.3
+ {release2 + burst + 5n} 3.3 {release2 + burst + 5n + tedge} 0)

* VLOW and the bias line ramp from their start values to the settled ones
* in ramp after each release
vvlow vlow_sense 0 pwl(0 {vlowstart1} {release1} {vlowstart1} {release1 + ramp} {vlowset}
+ {release1 + burst + 5n} {vlowset} {release2} {vlowstart2} {release2 + ramp} {vlowset} {tstop} {vlowset})
vbias bias_line 0 pwl(0 {biasstart1} {release1} {biasstart1} {release1 + ramp} {biasset}
+ {release1 + burst + 5n} {biasset} {release2} {biasstart2} {release2 + ramp} {biasset} {tstop} {biasset})

* gate lines: each stands gateerr off its tap at the drive enable and returns
* by READY; the tap line then bumps by tapbump at bump after the release
vgate gate_filter 0 pwl(0 0 {release1} {gateerr1} {release1 + drive1 + 5n} {gateerr1} {release1 + drive1 + 20n} 0
+ {release2} {gateerr2} {release2 + drive2 + 5n} {gateerr2} {release2 + drive2 + 20n} 0 {tstop} 0)
vtap tap_filter 0 pwl(0 0 {release1 + bump - 20n} 0 {release1 + bump} {tapbump1} {release1 + bump + 20n} 0
+ {release2 + bump - 20n} 0 {release2 + bump} {tapbump2} {release2 + bump + 20n} 0 {tstop} 0)

.tran 0.05n {tstop} 0 0.05n

.control
set num_threads=1
set filetype=binary
run
let iout = -i(vlaser)
write burst.raw iout v(out) v(pd) v(ready) v(hdrive) v(vlow_sense) v(bias_line) v(gate_filter) v(tap_filter)
.endc
.end
