* ota: pMOS-input folded cascode that regulates the sink drain through VPASS

.subckt ota INP INM OUT IBIAS EN ENB VDD VSS

* master diode, 10 uA from bias running and its 0.5 uA trickle in power-down
xp0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* tail, 155 uA
* The tail gate is fed from IBIAS through 15 kohm, so the tail current rises
* after VBN at a wake. A tail that runs ahead of the folding sinks lifts the
* tail and fold nodes and leaves the amplifier dead until VBN has settled.
xpts tails ENB VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4
xpt tail tailgate tails VDD sg13_hv_pmos w=160u l=2u ng=10
xrtail IBIAS tailgate VDD rppd w=0.5u l=29u                   ; with the tail gate, about 15 ns
xkeep tail ENB vbn VSS sg13_hv_nmos w=2u l=0.5u ng=1         ; holds the tail near its running level in power-down

* input pair, bulk on the common source
xp1 fa INP tail tail sg13_hv_pmos w=720u l=1u ng=40      ; near weak inversion for noise, 720 um2 for offset
xp2 fb INM tail tail sg13_hv_pmos w=720u l=1u ng=40

* folding sinks, 94 uA, degenerated for matching and noise (0.19 V across each resistor)
xna fa vbn sa VSS sg13_hv_nmos w=104u l=1u ng=8          ; small gate area, so VBN settles within the OTA step
xnb fb vbn sb VSS sg13_hv_nmos w=104u l=1u ng=8
xra sa qa VSS rppd w=2u l=14.7u                           ; 2 kohm
xrb sb qb VSS rppd w=2u l=14.7u
xnas qa EN VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4
xnbs qb EN VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4

* nMOS cascodes, 16 uA
xnca xa vcn fa VSS sg13_hv_nmos w=30u l=1u ng=2
xncb OUT vcn fb VSS sg13_hv_nmos w=30u l=1u ng=2

* pMOS cascode mirror
xpa pa xa VDD VDD sg13_hv_pmos w=30u l=1u ng=2           ; mirror pole near 100 MHz
xpb pb xa VDD VDD sg13_hv_pmos w=30u l=1u ng=2
xpca xa vcp pa VDD sg13_hv_pmos w=30u l=0.5u ng=2
xpcb OUT vcp pb VDD sg13_hv_pmos w=30u l=0.5u ng=2

* load and supply compensation
* The load sets the crossover with M2's gate (about 14 MHz at code 63, tt).
* VDD reaches OUT through the junctions and overlaps of PCB and NCA, as if
* through about 30 fF. The capacitor from VDD to FA takes the same charge out
* of the mirror side and cancels it, 60 fF being the best value for the
* whole circuit.
xcload OUT VSS cap_cmim w=32u l=32u                       ; 1.5 pF, with M2's gate about twice as much again
xcsupply VDD fa cap_cmim w=7u l=7u                        ; 74 fF

* VBN: replica of a folding sink at a sixth of its current. Its always-on part
* runs from the master line without a switch, so it follows the trickle in
* power-down (0.13 uA) and starts to rise at EN_BIAS. The switched part adds
* 13 uA with the OTA, so that VBN settles within the OTA step.
xpbn vbn IBIAS VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1
xpbns pbns ENB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xpbn2 vbn IBIAS pbns VDD sg13_hv_pmos w=12.5u l=2u ng=1
xnbn vbn vbn sbn VSS sg13_hv_nmos w=20u l=1u ng=2
xrbn sbn VSS VSS rppd w=2u l=100u                         ; 13 kohm, sets the cascode current of 16 uA

* VCN: 10 uA into a diode over rppd, so the fold nodes sit near 0.44 V
xpcns pcns ENB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
xpcn vcn IBIAS pcns VDD sg13_hv_pmos w=10u l=2u ng=1
xncn vcn vcn scn VSS sg13_hv_nmos w=10u l=0.5u ng=1
xrcn scn VSS VSS rppd w=0.5u l=85u                         ; 44 kohm, sink saturation against input pair saturation at fast_hot

* VCP: 5 uA from a VCN replica through a narrow pMOS diode
xpcp vcp vcp VDD VDD sg13_hv_pmos w=1.2u l=1u ng=1        ; keeps PA and PB 0.15 V inside saturation
xncp vcp vcn scp VSS sg13_hv_nmos w=5u l=0.5u ng=1
xrcp scp qcp VSS rppd w=0.5u l=160u
xncps qcp EN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1

.ends ota
