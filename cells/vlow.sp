* vlow: drain level from a replica of M1 at the full-scale gate voltage

.subckt vlow VLOW VLOWREF IBIAS VFS EN ENB TB0 TB1 TB2 TB3 TB4 VDD VSS

* full-scale gate voltage: a twenty-first of the string currents at code 63
* (offset share into VFS, unit cells here) into 21 string resistances
xpu vus IBIAS VDD VDD sg13_hv_pmos w=11.2u l=1.25u ng=4  ; 4 DAC unit cells, the main string's 84 units over 21
xpus VFS ENB vus VDD sg13_hv_pmos w=2u l=0.5u ng=1
xrs1 VFS rs1 VSS rppd w=1u l=66.25u                         ; 5 x 17.1 kohm, 21 string resistances; narrow for little capacitance
xrs2 rs1 rs2 VSS rppd w=1u l=66.25u
xrs3 rs2 rs3 VSS rppd w=1u l=66.25u
xrs4 rs3 rs4 VSS rppd w=1u l=66.25u
xrs5 rs4 VLOWREF VSS rppd w=1u l=66.25u
xsd VFS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* replica: carries a fixed multiple of the unit current at the full-scale
* gate, so VLOW settles where the M1 group sinks full scale at this corner
xrep VLOW VFS VLOWREF VSS sg13_hv_nmos w=4.42u l=1u ng=1    ; M1's length, sets full scale at tt
xpr vrs IBIAS VDD VDD sg13_hv_pmos w=50.4u l=1.25u ng=18  ; 18 DAC unit cells, TRIM 16 adds the other 6 of the nominal 24
xprs VLOW ENB vrs VDD sg13_hv_pmos w=10u l=0.5u ng=2

* production trim, binary-weighted in steps of 3/8 of a unit cell
* TRIM 16 gives the nominal 24 units. A step is 1/64 of the replica current,
* and VLOW and full scale follow it, from 75% at TRIM 0 to 123% at TRIM 31.
* A bit's switch is off in power-down because TRIM_Q is cleared with CODE_Q.
xpt0 vt0 IBIAS VDD VDD sg13_hv_pmos w=1.05u l=1.25u ng=1   ; 3/8 unit
xpt1 vt1 IBIAS VDD VDD sg13_hv_pmos w=2.1u l=1.25u ng=1    ; 3/4 unit
xpt2 vt2 IBIAS VDD VDD sg13_hv_pmos w=4.2u l=1.25u ng=1    ; 3/2 units
xpt3 vt3 IBIAS VDD VDD sg13_hv_pmos w=8.4u l=1.25u ng=3    ; 3 units
xpt4 vt4 IBIAS VDD VDD sg13_hv_pmos w=16.8u l=1.25u ng=6   ; 6 units
xst0 VLOW TB0 vt0 VDD sg13_hv_pmos w=1u l=0.5u ng=1
xst1 VLOW TB1 vt1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
xst2 VLOW TB2 vt2 VDD sg13_hv_pmos w=2u l=0.5u ng=1
xst3 VLOW TB3 vt3 VDD sg13_hv_pmos w=4u l=0.5u ng=1
xst4 VLOW TB4 vt4 VDD sg13_hv_pmos w=6u l=0.5u ng=1
xcf VLOW VLOWREF cap_cmim w=50u l=50u                      ; 3.8 pF, tau about 5 ns with the replica's 1.3 kohm
xvd VLOW ENB VLOWREF VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends vlow
