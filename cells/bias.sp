* bias: IREF input, switched mirrors with power-down trickle, VCAS and VPRE

.subckt bias IREF EN ENB IB_DAC IB_OTA VCAS VPRE VDD VSS

* IREF input
* The pin feeds the mirror through a common-gate pMOS, so the generator's
* 1 pF stays off the mirror's gate line. That line is kicked by about 0.12 V
* when the switched units start at EN_BIAS, and it must recover within the
* BIAS step. The gate sits at VSS and the body effect of a well near VDD
* keeps the pin near 2.3 V, 0.6 V or more above the line at every corner.
* The well takes VDD through a 1 Mohm, 2 pF filter: on VDD itself it moved
* the pin with the supply, and the generator's 1 pF turned that into IREF
* current, 1 mA/V of output at 1.8 MHz.
xpin line VSS IREF well sg13_hv_pmos w=2u l=4u ng=1
xrwell VDD well VSS rhigh w=0.5u l=368u
xcwell well VSS cap_cmim w=36u l=36u
cin line VSS 20f              ; estimated wire load

* IREF mirror, degenerated units of 10 uA
* Each unit drops 0.5 V on its rppd, so the ratio follows the resistors. 48
* copies of 1:4 at tt give 0.42% sigma of the DAC's 40 uA, against 3.0% for
* the old undegenerated 5 um2 diode.
xnin line line sin VSS sg13_hv_nmos w=4u l=2u ng=1
xrin sin nins VSS rppd w=1u l=194u              ; 50 kohm
xnins nins VDD VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1      ; the units' switch, always on, so every unit drops the same

* DAC master, four units switched under their resistors, and a trickle in power-down
* Each unit has its own switch, and the input unit an always-on copy of it, so
* the switches' drop, which moves with VDD and temperature, is the same in
* every unit.
xndac0 IB_DAC line sd0 VSS sg13_hv_nmos w=4u l=2u ng=1
xndac1 IB_DAC line sd1 VSS sg13_hv_nmos w=4u l=2u ng=1
xndac2 IB_DAC line sd2 VSS sg13_hv_nmos w=4u l=2u ng=1
xndac3 IB_DAC line sd3 VSS sg13_hv_nmos w=4u l=2u ng=1
xrd0 sd0 ndacs0 VSS rppd w=1u l=186.5u          ; 48 kohm, the DAC master 4% above four IREFs
xrd1 sd1 ndacs1 VSS rppd w=1u l=186.5u
xrd2 sd2 ndacs2 VSS rppd w=1u l=186.5u
xrd3 sd3 ndacs3 VSS rppd w=1u l=186.5u
xndacs0 ndacs0 EN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xndacs1 ndacs1 EN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xndacs2 ndacs2 EN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xndacs3 ndacs3 EN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xndact IB_DAC line trickle VSS sg13_hv_nmos w=0.3u l=21.6u ng=1   ; 0.5 uA keeps the pMOS gate line at its running voltage

* OTA master, one switched branch and a trickle in power-down
xnota IB_OTA line so VSS sg13_hv_nmos w=4u l=2u ng=1
xro so notas VSS rppd w=1u l=194u              ; 50 kohm
xnotas notas EN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1
xnotat IB_OTA line trickle VSS sg13_hv_nmos w=0.3u l=21.6u ng=1   ; 0.5 uA

* trickles off while running
* Full scale then rests on the units alone. Their sources are driven to VDD,
* not left open: an open source charges slowly through the channel and left a
* 0.7% tail over 400 ns. Their channels vanish at EN_BIAS as the units' form,
* so the two kicks on the mirror line about cancel.
xtrn trickle ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xtrp trickle ENB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* VCAS and VPRE stack, 0.5 uA, never switched
xncas pc line VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1    ; 0.5 uA
xpc pc pc VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xpcm s2 pc VDD VDD sg13_hv_pmos w=1u l=2u ng=1
xd2 s2 s2 s1 VSS sg13_hv_nmos w=1u l=4u ng=1         ; two diodes at 0.5 uA give about 1.9 V, body effect included
xd1 s1 s1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
xrcas s2 VCAS VSS rppd w=2u l=7.4u                   ; 1 kohm, isolates the decoupling from the stack
xccas VCAS VSS cap_cmim w=36u l=36u                  ; 2 pF holds M3's gate against OUT steps
xrpre s1 VPRE VSS rppd w=2u l=7.4u                   ; 1 kohm
xcpre VPRE VSS cap_cmim w=36u l=36u                  ; 2 pF charge reservoir for VPASS precharge

.ends bias
