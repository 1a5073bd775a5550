* lshift: 1.2 V logic to VDD level shifter, true and complement outputs

.subckt lshift IN INB OUT OUTB VDDD VDD VSS

* input pair, 1.08 V of gate drive at slow_cold
* The latch flips at 0.92 V of input at slow_cold.
xna a INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; 120 uA at slow_cold, 3.5 times the load it must overcome
xnb b IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* cross-coupled load
xpa a b VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1        ; weak, 18 uA at 1.5 V across it, slow_cold
xpb b a VDD VDD sg13_hv_pmos w=1u l=2u ng=1          ; twice xpa, skew toward b high

* keepers, skewed toward the power-down state
* While VDD ramps with VDDD absent or below the standard cells' threshold,
* both inputs sit near 0 V and the latch nodes near VDD/2. The keepers make
* the load a latch (xkb only once VDDD is up), and its skew (a pulled down
* hard, b up hard) brings it to a low, b high (OUT low).
xka a b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1       ; at 1u/1u the input pair's leakage tipped the latch to OUT high, slow_cold
xkb b a kb VSS sg13_hv_nmos w=0.5u l=4u ng=1         ; its gate capacitance also holds a low on a 10 us supply ramp
xkv kb VDDD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   ; opens xkb without VDDD

* return to OUT low without VDDD
* With OUT high, b is held low only by xnb and the keeper xkb. When VDDD is
* lost, both inputs fall to 0 V and xkv opens the keeper, so xpu pulls b up
* and xka turns the latch over to OUT low. xpu carries current only while
* OUT is high, never in power-down. Its gate is on INB rather than VDDD
* because INB falls as b falls on the wake edge, so the channel charge of xpu
* helps b down instead of loading it (gated by VDDD it cost 40 ps of wake).
xpu b INB VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1      ; 0.65 to 0.8 uA while OUT is high, 12 um2 of gate on INB

* output buffers
* Each output rises slowly (through xpa or xpb) and falls fast, so OUT and
* OUTB are both low for about 2 ns on a change and the DAC's pMOS steering
* pairs make before they break.
xia ai a VDD VSS lshift_inverter
xoa OUT ai VDD VSS lshift_driver
xib bi b VDD VSS lshift_inverter
xob OUTB bi VDD VSS lshift_driver

.ends lshift

.subckt lshift_inverter Y A VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xp Y A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
.ends lshift_inverter

* drives up to 32 DAC switch gates (about 150 fF) in under 1 ns
.subckt lshift_driver Y A VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xp Y A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
.ends lshift_driver
