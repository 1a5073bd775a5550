* model test case: output noise of two resistors, 1 kohm and 3 kohm in series, each one its own share

vin in 0 dc 0 ac 1
r1 in mid 1k
r2 mid 0 3k

.control
set filetype=binary
noise v(mid) vin dec 20 10k 100meg 1
setplot noise1
write model_noise.raw frequency onoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc
.end
