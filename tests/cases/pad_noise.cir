* ------------------------------------------------------------------------------
* pad_noise.cir    6.02 dB matched T pad, noise at 290 K
* ------------------------------------------------------------------------------

* Loss factor 2 in voltage on 50 ohm: series arms 50/3, shunt arm 200/3.
.temp 16.85

Vsrc    emf  0     dc 0 ac 1
Rsrc    emf  in    50 noisy=0
Rin     in   mid   16.6666666666667
Rshunt  mid  0     66.6666666666667
Rout    mid  out   16.6666666666667

.control
set num_threads=1
noise v(out) vsrc lin 5 27e9 29e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
