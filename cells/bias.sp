* bias: IREF input, switched mirrors with power-down trickle, VCAS and VPRE

.subckt bias IREF EN ENB IB_DAC IB_OTA VCAS VPRE VDD VSS

* input diode, 10 uA
* Mirrors of 1 um length keep the IREF line small: it takes the kick of the
* switched mirrors at EN_BIAS and must be back within about 10 ns.
xnin IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1
cin IREF VSS 20f              ; estimated wire load

* DAC master, 40 uA switched and 0.5 uA kept
xndac IB_DAC IREF ndacs VSS sg13_hv_nmos w=20u l=1u ng=4
xndacs ndacs EN VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1
xndact IB_DAC IREF VSS VSS sg13_hv_nmos w=1u l=4u ng=1     ; 0.5 uA trickle keeps the pMOS gate line biased

* OTA master, 10 uA switched and 0.5 uA kept
xnota IB_OTA IREF notas VSS sg13_hv_nmos w=5u l=1u ng=1
xnotas notas EN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xnotat IB_OTA IREF VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1   ; 0.5 uA

* VCAS and VPRE stack, 0.5 uA, never switched
xncas pc IREF VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1    ; 0.5 uA
xpc pc pc VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xpcm s2 pc VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xd2 s2 s2 s1 VSS sg13_hv_nmos w=1u l=4u ng=1         ; two diodes at 0.5 uA give about 1.9 V, body effect included
xd1 s1 s1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xrcas s2 VCAS VSS rppd w=2u l=7.4u                   ; 1 kohm, isolates the decoupling from the stack
xccas VCAS VSS cap_cmim w=36u l=36u                  ; 2 pF holds M3's gate against OUT steps
xrpre s1 VPRE VSS rppd w=2u l=7.4u                   ; 1 kohm
xcpre VPRE VSS cap_cmim w=36u l=36u                  ; 2 pF charge reservoir for VPASS precharge

.ends bias
