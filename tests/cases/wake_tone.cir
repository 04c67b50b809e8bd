* ------------------------------------------------------------------------------
* wake_tone.cir    10 GHz tone with a first-order turn-on
* ------------------------------------------------------------------------------

* 20 mV tone, enabled at 1 ns, envelope time constant 4 ns, so the tone
* reaches 1 dB below its final level 8.87 ns after enable. The step is held
* to 40 points a period to keep the one-period amplitudes within 0.01%.
.param amp=20m freq=10e9 t_en=1n tau=4n

Bout  out  0  v = {amp} * sin(2 * pi * {freq} * time)
+               * (time > {t_en} ? 1 - exp(-(time - {t_en}) / {tau}) : 0)
Rload out  0  50

.control
set num_threads=1
tran 2.5p 46n 0 2.5p
wrdata wake.dat v(out)
.endc
.end
