* park: standby steering of the sink current between OUT and a dummy cascode

.subckt park MID G3 VCAS SB SBB PARK PARKB IBIAS VDD VSS

* dummy cascode
xm3d VDD dummy MID VSS sg13_hv_nmos w=360u l=0.5u ng=36

* G3 from the reservoir while standby is off
xres VCAS ready G3 VDD sg13_hv_pmos w=10u l=0.5u ng=1
xrsd G3 ready G3 VDD sg13_hv_pmos w=10u l=0.5u ng=1

* gate drivers
xna3 g3_up PARKB na3 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xnb3 na3 ready VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xpa3 g3_up PARKB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xpb3 g3_up ready VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinr dummy_up PARK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipr dummy_up PARK VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xup3 G3 g3_up buffer buffer sg13_hv_pmos w=20u l=0.5u ng=2
xdn3 G3 PARK MID VSS sg13_hv_nmos w=1u l=2u ng=1
xupd buffer dummy_up dummy buffer sg13_hv_pmos w=10u l=0.5u ng=1
xdnd dummy PARKB MID VSS sg13_hv_nmos w=1u l=2u ng=1
xqn3 G3 dummy s3 VSS sg13_hv_nmos w=20u l=0.5u ng=2
xsn3 s3 PARK MID VSS sg13_hv_nmos w=20u l=0.5u ng=2
xqnd dummy G3 sd VSS sg13_hv_nmos w=20u l=0.5u ng=2
xsnd sd PARKB MID VSS sg13_hv_nmos w=20u l=0.5u ng=2

* buffer enable
xion on SBB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
xcon on VSS cap_cmim w=9u l=9u
xipn on SBB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinf off on VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipf off on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xhold buffer on VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* handover delay
xinl late SB VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1
xipl late SB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xcl late VSS cap_cmim w=8u l=8u
xiny early late VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipy early late VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinz lateb early VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipz lateb early VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
xinq ready lateb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xipq ready lateb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1

* buffer bias from the DAC line
xpen units off VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xpu1 bias IBIAS units VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xpu2 bias IBIAS units VDD sg13_hv_pmos w=2.8u l=1.25u ng=1
xnb bias bias VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
xnbo bias off VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* buffer first stage
xnt tail bias VSS VSS sg13_hv_nmos w=24u l=0.5u ng=3
xn1 drive VCAS tail VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn2 mirror buffer tail VSS sg13_hv_nmos w=10u l=0.5u ng=1
xp1 mirror mirror VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2
xp2 drive mirror VDD VDD sg13_hv_pmos w=24u l=0.5u ng=2
xpx drive on VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* buffer output stage
xpo buffer drive VDD VDD sg13_hv_pmos w=128u l=0.5u ng=16
xno buffer bias VSS VSS sg13_hv_nmos w=64u l=0.5u ng=8
xcc buffer comp cap_cmim w=22u l=22u
xrz comp drive VSS rppd w=1u l=12u
xcb buffer VSS cap_cmim w=26u l=26u

.ends park
