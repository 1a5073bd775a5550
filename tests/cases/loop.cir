* Loop gain with three real poles from transconductors driving RC loads
.param gain=1000 pole1=10k pole2=20meg pole3=1e15 fstop=10g
.param rload=1k twopi=6.283185307179586

vin in 0 dc 0 ac 1
gstage1 0 n1 in 0 {gain/rload}
rstage1 n1 0 {rload}
cstage1 n1 0 {1/(twopi*rload*pole1)}
gstage2 0 n2 n1 0 {1/rload}
rstage2 n2 0 {rload}
cstage2 n2 0 {1/(twopi*rload*pole2)}
gstage3 0 n3 n2 0 {1/rload}
rstage3 n3 0 {rload}
cstage3 n3 0 {1/(twopi*rload*pole3)}

.ac dec 50 1 {fstop}

.control
set num_threads=1
set filetype=binary
run
let tloop = v(n3)/v(in)
write loop.raw tloop
.endc
.end
