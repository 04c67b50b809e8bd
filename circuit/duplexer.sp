* ------------------------------------------------------------------------------
* duplexer.sp    three-winding transformer duplexer, lumped model
* ------------------------------------------------------------------------------

* Series resistances are omega*L/Q at 28 GHz and held constant over frequency
* and temperature, so the winding loss is fixed and only its noise follows
* the corner temperature.

.subckt duplexer ANT RFIN PA
* antenna winding      335 pH  Q 8.9
Rant   ANT   ant_m   6.62
Lant   ant_m 0       335p
* LNA winding          387 pH  Q 4.6
Rlna   RFIN  lna_m   14.80
Llna   lna_m 0       387p
* PA winding           432 pH  Q 14.1
Rpa    PA    pa_m    5.39
Lpa    pa_m  0       432p

* coupling, all dot ends at the top so the sign product is positive
Kant_lna  Lant Llna  0.75
Kant_pa   Lant Lpa   0.75
Klna_pa   Llna Lpa   0.30

* transmitter off-state output capacitance
Cpa_off  PA  0  30f
.ends duplexer
