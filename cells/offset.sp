* offset: VGS/R reference on a replica of M1, mirrored into the DAC string

.subckt offset IOFF IOFFR IBIAS EN ENB VDD VSS

* replica bias, 12 DAC units from the DAC master line
* A fixed current from IREF, not a self-biased loop, so the core has one
* state and needs no start-up: it is running about 20 ns after EN.
xpb nbs IBIAS VDD VDD sg13_hv_pmos w=33.6u l=1.25u ng=12  ; 12 DAC unit cells, 37 uA
xpbs nb ENB nbs VDD sg13_hv_pmos w=4u l=0.5u ng=1

* replica and follower: the follower puts the replica's VGS across the string copies
xrep nb na VSS VSS sg13_hv_nmos w=18.72u l=1u ng=2   ; M1's finger and length
xfol pg nb na VSS sg13_hv_nmos w=16u l=1u ng=2        ; low impedance at na keeps the second pole near 400 MHz
xcc nb VSS cap_cmim w=12u l=12u                       ; 0.2 pF, dominant pole of the follower loop

* four copies of the DAC string, so IOFF = 4 VGS / R4 gives the replica VGS across the string
xr1a na s1b VSS rppd w=2u l=1.82u
xr1b s1b s1c VSS rppd w=2u l=3.27u
xr1c s1c s1d VSS rppd w=2u l=12.05u
xr1d s1d s1 VSS rppd w=2u l=13.29u
xr2a s1 s2b VSS rppd w=2u l=1.82u
xr2b s2b s2c VSS rppd w=2u l=3.27u
xr2c s2c s2d VSS rppd w=2u l=12.05u
xr2d s2d s2 VSS rppd w=2u l=13.29u
xr3a s2 s3b VSS rppd w=2u l=1.82u
xr3b s3b s3c VSS rppd w=2u l=3.27u
xr3c s3c s3d VSS rppd w=2u l=12.05u
xr3d s3d s3 VSS rppd w=2u l=13.29u
xr4a s3 s4b VSS rppd w=2u l=1.82u
xr4b s4b s4c VSS rppd w=2u l=3.27u
xr4c s4c s4d VSS rppd w=2u l=12.05u
xr4d s4d VSS VSS rppd w=2u l=13.29u

* follower current mirrored out, 4:1 into the string and 4:21 into the VLOW replica string
* Short mirror devices keep the gate line small, so IOFF follows the core
* within about 10 ns of EN.
xpg pg pg pgs VDD sg13_hv_pmos w=10u l=1u ng=1
xpgs pgs ENB VDD VDD sg13_hv_pmos w=20u l=0.5u ng=2
xpo0 IOFF pg pos VDD sg13_hv_pmos w=10u l=1u ng=1
xpo1 IOFF pg pos VDD sg13_hv_pmos w=10u l=1u ng=1
xpo2 IOFF pg pos VDD sg13_hv_pmos w=10u l=1u ng=1
xpo3 IOFF pg pos VDD sg13_hv_pmos w=10u l=1u ng=1
xpos pos ENB VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4
xpor IOFFR pg posr VDD sg13_hv_pmos w=1.9u l=1u ng=1    ; a twenty-first of IOFF
xposr posr ENB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* power-down
xoffp pg EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xoffn nb ENB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1

.ends offset
