* RC noise case: 10 kohm and 1 pF at 125 C

.temp 125
VIN in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p

.control
set num_threads=1
noise v(out) vin dec 20 1 100g
setplot noise1
wrdata noise_rc.txt onoise_spectrum
.endc
.end
