wrdata output forms
* R = 1k, C = 1n, so the corner sits at 159.15 kHz
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n

.control
set wr_vecnames

* write ac pairs, then single scale
ac dec 2 1k 100k
wrdata wrdata_ac_pairs.txt v(out) v(in)
set wr_singlescale
wrdata wrdata_ac_single.txt v(out) v(in)
unset wr_singlescale

* write a short step
tran 0.5u 2u
linearize v(out) v(in)
wrdata wrdata_tran_pairs.txt v(out) v(in)
set wr_singlescale
wrdata wrdata_tran_single.txt v(out) v(in)
unset wr_singlescale

* write the resistor noise at the output
noise v(out) vin dec 20 10k 10meg
setplot previous
wrdata wrdata_noise.txt onoise_spectrum
.endc
.end
