* Bench parts outside the IP: reference current source and VCSEL load

* IREF from the chip's bias generator: 1.2 V over 120 kohm of rppd, copied into
* the pin through the generator's output impedance (10 Mohm parallel to 1 pF);
* scale moves IREF for the reference-error runs, and fixed=1 replaces the
* generator's resistor by an exact 10 uA for the IP's own gain error
.subckt iref_source IREF VSS params: scale=1 fixed=0
vbg bg VSS {1.2*scale}
xrref bg sense VSS rppd w=1u l=464u
vsense sense VSS 0
fcopy VSS IREF vsense {1 - fixed}
ifixed VSS IREF {10u*scale*fixed}
rout IREF VSS 10meg
cout IREF VSS 1p
.ends iref_source

* VCSEL: 1.6 V at 1 mA, 50 ohm, 0.5 pF package, through 1 nH of bond wire
* with Q = 10 at 1 GHz (0.63 ohm)
.model vcsel_junction d is=3.6e-17 n=2 cjo=0
.subckt vcsel VLD OUT
dlaser VLD junction vcsel_junction
rseries junction cathode 50
cpackage VLD cathode 0.5p
lbond cathode bond 1n
rbond bond OUT 0.628
.ends vcsel

* TRIM code as logic levels at the voltage of HIGH, true and complement
.subckt trim_bits Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 HIGH VSS params: code=16
e0 Q0 VSS HIGH VSS {floor(code/1) - 2*floor(code/2)}
eb0 QB0 VSS HIGH VSS {1 - floor(code/1) + 2*floor(code/2)}
e1 Q1 VSS HIGH VSS {floor(code/2) - 2*floor(code/4)}
eb1 QB1 VSS HIGH VSS {1 - floor(code/2) + 2*floor(code/4)}
e2 Q2 VSS HIGH VSS {floor(code/4) - 2*floor(code/8)}
eb2 QB2 VSS HIGH VSS {1 - floor(code/4) + 2*floor(code/8)}
e3 Q3 VSS HIGH VSS {floor(code/8) - 2*floor(code/16)}
eb3 QB3 VSS HIGH VSS {1 - floor(code/8) + 2*floor(code/16)}
e4 Q4 VSS HIGH VSS {floor(code/16) - 2*floor(code/32)}
eb4 QB4 VSS HIGH VSS {1 - floor(code/16) + 2*floor(code/32)}
.ends trim_bits
