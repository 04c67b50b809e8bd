* ------------------------------------------------------------------------------
* duplexer_noise.cir    duplexer noise from a 50 ohm antenna
* ------------------------------------------------------------------------------

.include circuit/duplexer.sp
.temp 27

Vsrc  emf  0     dc 0 ac 1
Rsrc  emf  ant   50 noisy=0
Xdup  ant  rfin  pa duplexer

.control
set num_threads=1
noise v(rfin) vsrc lin 5 27e9 29e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
