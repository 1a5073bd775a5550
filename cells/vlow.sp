* vlow: drain level from a replica of M1 at the full-scale gate voltage

.subckt vlow VLOW VLOWREF IBIAS VFS EN ENB VDD VSS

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
xpr vrs IBIAS VDD VDD sg13_hv_pmos w=67.2u l=1.25u ng=24  ; 24 DAC unit cells, 74 uA
xprs VLOW ENB vrs VDD sg13_hv_pmos w=10u l=0.5u ng=2
xcf VLOW VLOWREF cap_cmim w=50u l=50u                      ; 3.8 pF, tau about 5 ns with the replica's 1.3 kohm
xvd VLOW ENB VLOWREF VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends vlow
