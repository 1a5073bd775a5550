* lost: VDDD detector on VDD, one for all nine level shifters
* LOST follows VDD through a weak pMOS and is pulled low once VDDD is above
* the nMOS threshold (about 0.6 V against 1.08 V at slow_cold).
.subckt lost LOST VDDD VDD VSS
xp LOST VSS VDD VDD sg13_hv_pmos w=0.3u l=60u ng=1    ; about 0.4 uA from VDD while VDDD is up
xn LOST VDDD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends lost
