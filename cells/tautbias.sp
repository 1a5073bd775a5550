* tautbias: top level, wires the leaf blocks

.subckt tautbias OUT IREF VDD VSS VDDD
+ EN_BIAS EN_BIASB EN_OTA EN_OTAB EN_DRIVE EN_DRIVEB READY READYB
+ CODE_Q0 CODE_QB0 CODE_Q1 CODE_QB1 CODE_Q2 CODE_QB2 CODE_Q3 CODE_QB3 CODE_Q4 CODE_QB4 CODE_Q5 CODE_QB5
+ TRIM_Q0 TRIM_QB0 TRIM_Q1 TRIM_QB1 TRIM_Q2 TRIM_QB2 TRIM_Q3 TRIM_QB3 TRIM_Q4 TRIM_QB4
+ SB_ON SB_ONB PARK PARKB
+ params: rsource=0.42

* level shifters, 1.2 V logic to VDD, and their VDDD detector
xlost lost VDDD VDD VSS lost
xlsb EN_BIAS EN_BIASB hbias hbiasb lost VDDD VDD VSS lshift
xlso EN_OTA EN_OTAB hota hotab lost VDDD VDD VSS lshift
xlsd EN_DRIVE EN_DRIVEB hdrive hdriveb lost VDDD VDD VSS lshift
xlsr READY READYB hready hreadyb lost VDDD VDD VSS lshift
xls0 CODE_Q0 CODE_QB0 hb0 hbb0 lost VDDD VDD VSS lshift
xls1 CODE_Q1 CODE_QB1 hb1 hbb1 lost VDDD VDD VSS lshift
xls2 CODE_Q2 CODE_QB2 hb2 hbb2 lost VDDD VDD VSS lshift
xls3 CODE_Q3 CODE_QB3 hb3 hbb3 lost VDDD VDD VSS lshift
xls4 CODE_Q4 CODE_QB4 hb4 hbb4 lost VDDD VDD VSS lshift
xls5 CODE_Q5 CODE_QB5 hb5 hbb5 lost VDDD VDD VSS lshift
xlt0 TRIM_Q0 TRIM_QB0 ht0 htb0 lost VDDD VDD VSS lshift
xlt1 TRIM_Q1 TRIM_QB1 ht1 htb1 lost VDDD VDD VSS lshift
xlt2 TRIM_Q2 TRIM_QB2 ht2 htb2 lost VDDD VDD VSS lshift
xlt3 TRIM_Q3 TRIM_QB3 ht3 htb3 lost VDDD VDD VSS lshift
xlt4 TRIM_Q4 TRIM_QB4 ht4 htb4 lost VDDD VDD VSS lshift
xlss SB_ON SB_ONB hsb hsbb lost VDDD VDD VSS lshift
xlsp PARK PARKB hpark hparkb lost VDDD VDD VSS lshift

* references
xbias IREF hbias hbiasb ibdac ibota vcas vpre VDD VSS bias
xvlow vlow ssense ibdac ioffr hbias hbiasb htb0 htb1 htb2 htb3 htb4 VDD VSS vlow
xoffset ioff ioffr ibdac hbias hbiasb VDD VSS offset

* DAC and string
xdac hb0 hb1 hb2 hb3 hb4 hb5 hbb0 hbb1 hbb2 hbb3 hbb4 hbb5 hbias hbiasb hready hreadyb ibdac ioff vsink tap1 tap2 tap3 ssense VDD VSS dac

* drain regulation
xota vlow drain vpass ibota hota hotab VDD VSS ota
xsink sinkout drain ssense vpass g3 vpre vsink tap1 tap2 tap3 hdrive hdriveb hota hotab VSS mid sink

* standby: M3's gate from VCAS, or steered with the dummy cascode while armed
xpark mid g3 vcas hsb hsbb hpark hparkb ibdac VDD VSS park

* metal of the sink outside its Kelvin taps
* Extraction of the drawn sink gives capacitance only, so the resistance of
* its buses, as printed by layout/core.py, is placed here. The drain bus
* between M1 and M2 carries the output current too, so it is lumped with the
* output metal: both only eat headroom.
rsource ssense VSS {rsource}  ; source bus 0.324 ohm drawn, 0.1 ohm estimated to the ground pad
rout sinkout OUT 1.995        ; drain bus 0.706 ohm and output bus 1.289 ohm, drawn
cdrain drain VSS 100f         ; estimated wire load, sense route from the sink to the OTA
cvpass vpass VSS 100f         ; estimated wire load, VPASS route from the OTA to the sink

.ends tautbias
