* dac: binary-weighted unit pMOS cells steered into an rppd string

.subckt dac_unit PB ON OFF STRING DUMP VDD
xcs x PB VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1     ; 3.5 uA, 3.5 um2 for 2% sigma at 0.27 V overdrive
xon STRING ON x VDD sg13_hv_pmos w=1u l=0.5u ng=1
xoff DUMP OFF x VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends dac_unit

.subckt dac B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 EN_BIAS EN_BIASB READY READYB IBIAS IOFF VSINK TAP1 TAP2 TAP3 FOOT VDD VSS

* master, 40 uA from bias and its 0.5 uA trickle
* In power-down only the kept device carries the trickle, at the running
* current density, so the gate line holds its running voltage. The line still
* dips when the cells on it start at EN_BIAS, and 40 uA in the master brings
* it back with a time constant of about 12 ns.
xpm IBIAS IBIAS pms VDD sg13_hv_pmos w=33.6u l=1.25u ng=12         ; twelve unit cells, so the unit current tracks IREF
xpms pms EN_BIASB VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2
xpmk IBIAS IBIAS VDD VDD sg13_hv_pmos w=2.8u l=7.8u ng=1           ; trickle at the running density, W/L from a transient
cpb IBIAS VDD 400f            ; estimated wire load, gate line to the DAC, offset and VLOW cells

rioff IOFF string 1            ; estimated wire load, offset current into the string top

* pedestal, 21 units through one switch
xped0 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped1 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped2 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped3 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped4 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped5 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped6 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped7 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped8 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped9 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped10 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped11 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped12 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped13 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped14 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped15 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped16 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped17 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped18 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped19 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xped20 ped IBIAS VDD VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xpeds string EN_BIASB ped VDD sg13_hv_pmos w=8u l=0.5u ng=1   ; 60 uA at a few mV

* coded units, bit k steers 2^k units
xu0_0 IBIAS BB0 B0 string dump VDD dac_unit

xu1_0 IBIAS BB1 B1 string dump VDD dac_unit
xu1_1 IBIAS BB1 B1 string dump VDD dac_unit

xu2_0 IBIAS BB2 B2 string dump VDD dac_unit
xu2_1 IBIAS BB2 B2 string dump VDD dac_unit
xu2_2 IBIAS BB2 B2 string dump VDD dac_unit
xu2_3 IBIAS BB2 B2 string dump VDD dac_unit

xu3_0 IBIAS BB3 B3 string dump VDD dac_unit
xu3_1 IBIAS BB3 B3 string dump VDD dac_unit
xu3_2 IBIAS BB3 B3 string dump VDD dac_unit
xu3_3 IBIAS BB3 B3 string dump VDD dac_unit
xu3_4 IBIAS BB3 B3 string dump VDD dac_unit
xu3_5 IBIAS BB3 B3 string dump VDD dac_unit
xu3_6 IBIAS BB3 B3 string dump VDD dac_unit
xu3_7 IBIAS BB3 B3 string dump VDD dac_unit

xu4_0 IBIAS BB4 B4 string dump VDD dac_unit
xu4_1 IBIAS BB4 B4 string dump VDD dac_unit
xu4_2 IBIAS BB4 B4 string dump VDD dac_unit
xu4_3 IBIAS BB4 B4 string dump VDD dac_unit
xu4_4 IBIAS BB4 B4 string dump VDD dac_unit
xu4_5 IBIAS BB4 B4 string dump VDD dac_unit
xu4_6 IBIAS BB4 B4 string dump VDD dac_unit
xu4_7 IBIAS BB4 B4 string dump VDD dac_unit
xu4_8 IBIAS BB4 B4 string dump VDD dac_unit
xu4_9 IBIAS BB4 B4 string dump VDD dac_unit
xu4_10 IBIAS BB4 B4 string dump VDD dac_unit
xu4_11 IBIAS BB4 B4 string dump VDD dac_unit
xu4_12 IBIAS BB4 B4 string dump VDD dac_unit
xu4_13 IBIAS BB4 B4 string dump VDD dac_unit
xu4_14 IBIAS BB4 B4 string dump VDD dac_unit
xu4_15 IBIAS BB4 B4 string dump VDD dac_unit

xu5_0 IBIAS BB5 B5 string dump VDD dac_unit
xu5_1 IBIAS BB5 B5 string dump VDD dac_unit
xu5_2 IBIAS BB5 B5 string dump VDD dac_unit
xu5_3 IBIAS BB5 B5 string dump VDD dac_unit
xu5_4 IBIAS BB5 B5 string dump VDD dac_unit
xu5_5 IBIAS BB5 B5 string dump VDD dac_unit
xu5_6 IBIAS BB5 B5 string dump VDD dac_unit
xu5_7 IBIAS BB5 B5 string dump VDD dac_unit
xu5_8 IBIAS BB5 B5 string dump VDD dac_unit
xu5_9 IBIAS BB5 B5 string dump VDD dac_unit
xu5_10 IBIAS BB5 B5 string dump VDD dac_unit
xu5_11 IBIAS BB5 B5 string dump VDD dac_unit
xu5_12 IBIAS BB5 B5 string dump VDD dac_unit
xu5_13 IBIAS BB5 B5 string dump VDD dac_unit
xu5_14 IBIAS BB5 B5 string dump VDD dac_unit
xu5_15 IBIAS BB5 B5 string dump VDD dac_unit
xu5_16 IBIAS BB5 B5 string dump VDD dac_unit
xu5_17 IBIAS BB5 B5 string dump VDD dac_unit
xu5_18 IBIAS BB5 B5 string dump VDD dac_unit
xu5_19 IBIAS BB5 B5 string dump VDD dac_unit
xu5_20 IBIAS BB5 B5 string dump VDD dac_unit
xu5_21 IBIAS BB5 B5 string dump VDD dac_unit
xu5_22 IBIAS BB5 B5 string dump VDD dac_unit
xu5_23 IBIAS BB5 B5 string dump VDD dac_unit
xu5_24 IBIAS BB5 B5 string dump VDD dac_unit
xu5_25 IBIAS BB5 B5 string dump VDD dac_unit
xu5_26 IBIAS BB5 B5 string dump VDD dac_unit
xu5_27 IBIAS BB5 B5 string dump VDD dac_unit
xu5_28 IBIAS BB5 B5 string dump VDD dac_unit
xu5_29 IBIAS BB5 B5 string dump VDD dac_unit
xu5_30 IBIAS BB5 B5 string dump VDD dac_unit
xu5_31 IBIAS BB5 B5 string dump VDD dac_unit

* dump, opened in power-down
xdump dump EN_BIAS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1

* string, 4.07 kohm with taps at 0.430, 0.822 and 0.934 of VSINK
xr4 string string3 VSS rppd w=2u l=1.82u     ; 270 ohm
xr3 string3 string2 VSS rppd w=2u l=3.27u    ; 457 ohm
xr2 string2 string1 VSS rppd w=2u l=12.05u   ; 1592 ohm
xr1 string1 FOOT VSS rppd w=2u l=13.29u      ; 1752 ohm, foot at M1's source sense

* gate filters, bypassed until READY
* The cells' junctions and their gate line carry VDD into the string above a
* megahertz (about 0.2 V/V at 10 MHz), so each gate takes its tap through
* 190 kohm, a corner near 1 MHz with its gate capacitance. A transmission gate
* shorts the filter from power-down until READY, because the gates must follow
* the string during the wake. Its gates ramp off over a few hundred
* nanoseconds at READY so that the channel charge drains into the string
* instead of the gate.
xrf0 string VSINK VSS rhigh w=1u l=140u
xrf3 string3 TAP3 VSS rhigh w=1u l=140u
xrf2 string2 TAP2 VSS rhigh w=1u l=140u
xrf1 string1 TAP1 VSS rhigh w=1u l=140u
xbn0 string bypass VSINK VSS sg13_hv_nmos w=2u l=0.5u ng=1      ; 3 kohm or less with the pMOS, small to inject little
xbp0 string bypassb VSINK string sg13_hv_pmos w=2u l=0.5u ng=1    ; well on the string side, away from VDD
xbn3 string3 bypass TAP3 VSS sg13_hv_nmos w=2u l=0.5u ng=1
xbp3 string3 bypassb TAP3 string3 sg13_hv_pmos w=2u l=0.5u ng=1
xbn2 string2 bypass TAP2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
xbp2 string2 bypassb TAP2 string2 sg13_hv_pmos w=1u l=0.5u ng=1
xbn1 string1 bypass TAP1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
xbp1 string1 bypassb TAP1 string1 sg13_hv_pmos w=1u l=0.5u ng=1

* bypass drive: on at once, off slowly
xdpn bypass READY VSS VSS sg13_hv_nmos w=0.5u l=12u ng=1     ; about 7 uA, falls over 300 ns
xdpp bypass READY VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xcdn bypass VSS cap_cmim w=20u l=20u                         ; 0.6 pF, also damps the READY edge
xdbn bypassb READYB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
xdbp bypassb READYB VDD VDD sg13_hv_pmos w=0.5u l=6u ng=1    ; rises over 300 ns
xcdp bypassb VDD cap_cmim w=20u l=20u

cvsink VSINK VSS 50f        ; estimated wire load
ctap1 TAP1 VSS 30f          ; estimated wire load
ctap2 TAP2 VSS 30f          ; estimated wire load
ctap3 TAP3 VSS 30f          ; estimated wire load

.ends dac
