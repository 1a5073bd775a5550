* model benches: TRIM code from one swept voltage, as the VLOW cell's TB pins

* A TB pin is low when its bit of round(v(TRIM)) is set and at HIGH otherwise.
.subckt trim_sweep TRIM TB0 TB1 TB2 TB3 TB4 HIGH VSS
btb0 TB0 VSS v = v(HIGH, VSS) * (1 - floor(v(TRIM, VSS) + 0.5) + 2*floor((v(TRIM, VSS) + 0.5)/2))
btb1 TB1 VSS v = v(HIGH, VSS) * (1 - floor((v(TRIM, VSS) + 0.5)/2) + 2*floor((v(TRIM, VSS) + 0.5)/4))
btb2 TB2 VSS v = v(HIGH, VSS) * (1 - floor((v(TRIM, VSS) + 0.5)/4) + 2*floor((v(TRIM, VSS) + 0.5)/8))
btb3 TB3 VSS v = v(HIGH, VSS) * (1 - floor((v(TRIM, VSS) + 0.5)/8) + 2*floor((v(TRIM, VSS) + 0.5)/16))
btb4 TB4 VSS v = v(HIGH, VSS) * (1 - floor((v(TRIM, VSS) + 0.5)/16) + 2*floor((v(TRIM, VSS) + 0.5)/32))
.ends trim_sweep
