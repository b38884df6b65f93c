rc lowpass raw files for the raw reader tests
vin in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
r2 out load 10k
vload load 0 dc 0
c1 out 0 159.155p
.control
set num_threads=1

* AC
ac dec 10 10k 100meg
set filetype=ascii
write rc_ac_ascii.raw v(out) i(vload)
set filetype=binary
write rc_ac_binary.raw v(out) i(vload)

* TRANSIENT
tran 20n 4u 0 20n
write rc_tran_binary.raw v(in) v(out)

* NOISE
noise v(out) vin dec 20 10k 100meg
set filetype=binary
setplot noise1
write rc_noise_binary.raw onoise_spectrum
set appendwrite
setplot noise2
write rc_noise_binary.raw onoise_total
unset appendwrite
set filetype=ascii
setplot noise1
write rc_noise_ascii.raw onoise_spectrum
set appendwrite
setplot noise2
write rc_noise_ascii.raw onoise_total
unset appendwrite
.endc
.end
