* Loaded RC low-pass written as a DC plot followed by an AC plot in one raw file
.param rvalue=1k rload=3k cvalue=1n

vin in 0 dc 0 ac 1
rseries in out {rvalue}
cshunt out 0 {cvalue}
rload out 0 {rload}

.control
set num_threads=1
set filetype=binary
dc vin 0 2 0.5
let iin = -i(vin)
write multiplot.raw v(out) iin
set appendwrite
ac dec 10 1k 10meg
write multiplot.raw v(out)
.endc
.end
