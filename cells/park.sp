* park: standby steering of the sink current between M3 and a dummy cascode

.subckt park MID G3 VCAS SB SBB PARK PARKB IBIAS VDD VSS

* dummy cascode
* With its drain on VDD it needs less width than M3 for the same MID, so MID
* parks within 35 mV of its live level and M2 sees no step at the release.
xm3d VDD dummy_gate MID VSS sg13_hv_nmos w=360u l=0.5u ng=36

* G3 on the reservoir while standby is off
* xres is 0.6 to 1.1 kohm. Its two dummies take back the charge that xres and
* xup3 move at the handover: without them G3 jumped by 50 mV when xup3
* opened, and VCAS kept a 6 mV shift.
xres VCAS ready G3 VDD sg13_hv_pmos w=20u l=0.5u ng=2
xrsd VCAS readyb VCAS VDD sg13_hv_pmos w=10u l=0.5u ng=1    ; half of xres, switched just after it
xrsg G3 ready G3 VDD sg13_hv_pmos w=6u l=0.5u ng=1
xinw readyb ready VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipw readyb ready VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* pull-up selects
xna3 g3_open PARKB nand VSS sg13_hv_nmos w=2u l=0.45u ng=1
xnb3 nand ready VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xpa3 g3_open PARKB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xpb3 g3_open ready VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinr dummy_open PARK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipr dummy_open PARK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* gate drivers
* The level shifter lets its fast falling edge lead, so at either change the
* gate that turns off is first left floating at its level, and 1.2 to 2.3 ns
* later the other gate is pulled up from the buffer. The gate that turns off
* is pulled to MID only through a stack gated by the other gate, so it falls
* once the rising gate conducts and MID always keeps one path.
xup3 G3 g3_open buffer buffer sg13_hv_pmos w=20u l=0.5u ng=2    ; 450 ohm, M3's gate up in about 1 ns
xupd dummy_gate dummy_open buffer buffer sg13_hv_pmos w=10u l=0.5u ng=1   ; half width, half the kick on the floating gate
xqn3 G3 dummy_gate g3_stack VSS sg13_hv_nmos w=40u l=0.5u ng=4
xsn3 g3_stack PARK MID VSS sg13_hv_nmos w=40u l=0.5u ng=4    ; 40u for the 1.4 mA change at slow_cold
xqnd dummy_gate G3 dummy_stack VSS sg13_hv_nmos w=40u l=0.5u ng=4
xsnd dummy_stack PARKB MID VSS sg13_hv_nmos w=40u l=0.5u ng=4
xdn3 G3 PARK MID VSS sg13_hv_nmos w=1u l=2u ng=1                ; keeper while both gates are low
xdnd dummy_gate PARKB MID VSS sg13_hv_nmos w=1u l=2u ng=1

* buffer enable
* ENABLE falls about 10 ns after SBB rises, so the buffer still holds G3
* through the handover to the reservoir.
xisn enable SBB fade VSS sg13_hv_nmos w=1u l=0.45u ng=1
xion fade VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
xcon enable VSS cap_cmim w=9u l=9u
xipn enable SBB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinf disable enable VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipf disable enable VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xhold buffer enable VDD VDD sg13_hv_pmos w=0.5u l=1.5u ng=1    ; slow, so the Miller capacitor keeps DRIVE near VDD

* handover delay
* READY rises 80 to 110 ns after SB, once the buffer has come down from VDD
* and settled, and falls within a nanosecond of SB.
xisl late SB slow VSS sg13_hv_nmos w=1u l=0.45u ng=1
xinl slow VDD VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1
xipl late SB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xcl late VSS cap_cmim w=9u l=9u
xiny early late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipy early late VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinz delayed early VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipz delayed early VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinq ready delayed VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipq ready delayed VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* buffer bias, two DAC units
xpen units disable VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xpu1 bias IBIAS units VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xpu2 bias IBIAS units VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xnb bias bias VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
xnbo bias disable VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* buffer input stage
xnt tail bias VSS VSS sg13_hv_nmos w=24u l=0.5u ng=3             ; 12 units, 39 to 66 uA
xn1 drive VCAS tail VSS sg13_hv_nmos w=10u l=0.5u ng=1           ; offset sigma 5 mV
xn2 mirror buffer tail VSS sg13_hv_nmos w=10u l=0.5u ng=1
xp1 mirror mirror VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2         ; current density of xpo, offset under 1 mV
xp2 drive mirror VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2
xpx drive enable VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* buffer output stage
xpo buffer drive VDD VDD sg13_hv_pmos w=128u l=0.5u ng=16       ; sources a gate's 1.5 pC within a few ns
xno buffer bias VSS VSS sg13_hv_nmos w=64u l=0.5u ng=8           ; 32 units, 137 to 207 uA
xcc buffer miller cap_cmim w=22u l=22u                           ; 0.75 pF
xrz miller drive VSS rppd w=1u l=12u                             ; 3 kohm, no peaking at any corner
xcb buffer VSS cap_cmim w=26u l=26u                              ; 1 pF, holds BUFFER while a gate charges

.ends park
