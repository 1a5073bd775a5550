* lshift: 1.2 V logic to VDD level shifter, true and complement outputs

.subckt lshift IN INB OUT OUTB LOST VDDD VDD VSS

* input pair, 1.08 V of gate drive at slow_cold
* The inputs carry the logic level; the latch flips at 0.92 V of input at
* slow_cold.
xna a INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; 120 uA at slow_cold, 3.5 times the load it must overcome
xnb b IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* cross-coupled load
xpa a b VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1        ; weak, 18 uA at 1.5 V across it, slow_cold
xpb b a VDD VDD sg13_hv_pmos w=1u l=2u ng=1          ; twice xpa, skew toward b high

* keepers, skewed toward the power-down state
* While VDD ramps with VDDD absent or below the standard cells' threshold,
* both inputs sit near 0 V and the latch nodes near VDD/2. The keepers make
* the load a latch, and its skew (a pulled down hard, b up hard) brings it to
* a low, b high (OUT low).
xka a b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1       ; at 1u/1u the input pair's leakage tipped the latch to OUT high, slow_cold
xkb b a VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* power-down state without VDDD
* LOST is high while VDDD is absent, and xr pulls a down, so the latch turns
* over to OUT low whatever it held, and stays there through a supply ramp.
xr a LOST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; overpowers xpa (0.5u/2u) tenfold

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

