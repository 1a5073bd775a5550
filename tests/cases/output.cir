* Output characteristic with a known knee and a bias-dependent output resistance
.param iref=6m rbase=2meg slope=0.1u
.param knee=0.5 kneedepth=0.2

* iout = iref + (v - 1.5)/rbase + slope*(v - 1.5)^2, less a square-law droop below the knee,
* so the small-signal conductance is 1/rbase + 2*slope*(v - 1.5) above the knee
vdrive out 0 dc 1.5 ac 1
bsink out 0 i = {iref} + (v(out) - 1.5)/{rbase} + {slope}*(v(out) - 1.5)*(v(out) - 1.5)
+ - (v(out) < {knee} ? {iref*kneedepth}*({knee} - v(out))*({knee} - v(out)) : 0)

* A tight reltol forces a second Newton step on every DC point, otherwise
* the square-law term keeps a linearisation error of about 0.1 uA.
.options reltol=1e-7 abstol=1e-15

.control
set num_threads=1
set filetype=binary
dc vdrive 0 3 0.01
let vout = v(out)
let iout = -i(vdrive)
write output_sweep.raw vout iout

* One AC point a bias, then the bias list in both orders
set biases = ( 0.4 1.0 2.0 2.8 )
set rising = ""
set falling = ""
foreach bias $biases
  alter vdrive dc = $bias
  ac lin 1 1k 1k
  let rpoint = -1/real(i(vdrive))
  set rising = ( $rising "$&rpoint" )
  set falling = ( "$&rpoint" $falling )
end
setplot new
compose vbias values 0.4 1.0 2.0 2.8
compose rout values $rising
write output_rout_rising.raw vbias rout
compose vbias values 2.8 2.0 1.0 0.4
compose rout values $falling
write output_rout_falling.raw vbias rout
.endc
.end
