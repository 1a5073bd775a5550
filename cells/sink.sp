* sink: triode VCR sink with linearizers, regulated cascode and power-down parts

.subckt sink OUT DRAIN SOURCE VPASS VCAS VPRE VSINK TAP1 TAP2 TAP3 EN_DRIVE EN_DRIVEB EN_OTA EN_OTAB VSS MID

* DRAIN and SOURCE are taken at M1's fingers. The OTA senses DRAIN, and the
* VLOW resistor and the DAC string return to SOURCE, so the drain, source and
* output metal, modelled outside this block, stay out of the 100 mV.

* triode sink and linearizers, gates from the DAC string
* Sizes and tap fractions were fitted to the sink sweeps of the three corners
* and five crossings together, with VLOW from the replica.
xm1  DRAIN VSINK SOURCE VSS sg13_hv_nmos w=131u l=1u ng=14    ; 14 fingers of 9.36 um, VLOW near 95 mV at tt
xm1a DRAIN TAP1  SOURCE VSS sg13_hv_nmos w=131u l=1u ng=14    ; TAP1 at 0.430 of VSINK, saturated above code 35
xm1b DRAIN TAP2  SOURCE VSS sg13_hv_nmos w=46.8u l=1u ng=5    ; TAP2 at 0.822, lifts the low codes
xm1c DRAIN TAP3  SOURCE VSS sg13_hv_nmos w=140.4u l=1u ng=15  ; TAP3 at 0.934, triode like M1 with a later onset

* regulated cascode and shield
* M2 is four times M3 so that it stays near saturation with 0.35 V at OUT:
* in triode its transconductance falls with its drain voltage, and at 450 um
* the drain loop's crossover fell to 2.4 MHz there (ss, 3.0 V, 85 C).
xm2 MID VPASS DRAIN VSS sg13_hv_nmos w=1920u l=0.5u ng=64   ; 0.16 V across it at 6 mA, 85 C, 0.35 V out
xm3 OUT VCAS MID VSS sg13_hv_nmos w=480u l=0.5u ng=16       ; deep triode at 0.35 V out, keeps M2 below 1.4 V

* gate clamps, held until the OTA step
* The gates rise while VPASS is still held at VPRE, so M2 passes at most about
* half the code-0 current and M1 cannot surge in saturation before the loop
* regulates DRAIN. The string has then settled when the loop takes over at
* DRIVE, and the OTA has had the whole OTA step to start.
xcl0 VSINK EN_OTAB VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1  ; 250 uA of string current at under 30 mV
xcl1 TAP1  EN_OTAB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xcl2 TAP2  EN_OTAB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xcl3 TAP3  EN_OTAB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* VPASS precharge, released at DRIVE
xpre VPASS EN_DRIVEB VPRE VSS sg13_hv_nmos w=4u l=0.5u ng=1  ; VPRE sits near 0.8 V, so an nMOS passes it

.ends sink
