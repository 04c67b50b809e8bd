* ------------------------------------------------------------------------------
* drive.sp    supplies, enable, trim word and reference
* ------------------------------------------------------------------------------

* The deck sets supply_held, supply_ramp, vcc_delay, vcc1_delay, en_from,
* en_to, en_at, en_edge, en_width, en_period, code and iref before this
* include. No defaults are
* given here, because ngspice keeps the last .param and would drop the deck's.

* ==============================================================================
* Supplies
* ==============================================================================

* held at vdd from time zero, or ramped up from zero after their delay
Vcc    vcc    0      pwl(0 {supply_held * vdd} {supply_ramp} {vdd}) td={vcc_delay}
Vcc1   vcc1   0      pwl(0 {supply_held * vdd} {supply_ramp} {vdd}) td={vcc1_delay}

* ==============================================================================
* Enable
* ==============================================================================

* A deck with one EN edge gives a width and period far beyond its run.
Ven    en_s   0      pulse({en_from * vdd} {en_to * vdd} {en_at} {en_edge} {en_edge} {en_width} {en_period})
Ren    en_s   en     1k

* ==============================================================================
* Trim word and reference
* ==============================================================================

* TRIM3 is the MSB. The high bits follow VCC.
Vtrim0 trim0  0      pwl(0 {(floor(code / 1) - 2 * floor(code / 2)) * supply_held * vdd}
+                        {supply_ramp} {(floor(code / 1) - 2 * floor(code / 2)) * vdd}) td={vcc_delay}
Vtrim1 trim1  0      pwl(0 {(floor(code / 2) - 2 * floor(code / 4)) * supply_held * vdd}
+                        {supply_ramp} {(floor(code / 2) - 2 * floor(code / 4)) * vdd}) td={vcc_delay}
Vtrim2 trim2  0      pwl(0 {(floor(code / 4) - 2 * floor(code / 8)) * supply_held * vdd}
+                        {supply_ramp} {(floor(code / 4) - 2 * floor(code / 8)) * vdd}) td={vcc_delay}
Vtrim3 trim3  0      pwl(0 {(floor(code / 8) - 2 * floor(code / 16)) * supply_held * vdd}
+                        {supply_ramp} {(floor(code / 8) - 2 * floor(code / 16)) * vdd}) td={vcc_delay}

Iref   0      iref   {iref}
Riref  iref   0      10meg
