* min_pulse_width of {{ENABLE}}, slew point {{I}} ({{SLEW}} s 20-80 %, a {{TR}} s ramp 0-100 %): {{DATA}} {{EDGE}}, {{TAG}} pulse of {{W}} s between its 50 % points
* {{SEQUENCE}}
* The latch took the data when {{OUTPUT}} ends within {{PCT}} % of VDD of the
* new value (the kit's violation_delay_degrade_pct); just before the pulse
* it must be at the old value (else the deck did not set up its state).
alter @v{{EN_LC}}[pwl] = [ {{EN_PWL}} ]
alter @v{{DATA_LC}}[pwl] = [ {{DATA_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran yold find v({{OUTPUT}}) at={{T_OLD}}
meas tran yend find v({{OUTPUT}}) at={{T_LAST}}
echo IRS {{KEY}}.qold $&yold
echo IRS {{KEY}}.qend $&yend
destroy all
