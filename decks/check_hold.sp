* input-pin power {{LABEL}}: {{OUTPUT}} {{LEVEL}}; slew point {{I}}: PWL ramp {{TR}} s
* (20-80 % slew {{SLEW}} s), load {{LOAD}} F. The input rises from the
* settled state and falls after the rise, as in the cell deck (a node no
* device drives keeps the charge the rising edge left on it); each edge's
* window gives the charge that left through VGND/VNB, the input
* sources' charge and the output's level at each end; with the load's
* change of charge, their balance is the charge the supply delivered. The
* supply's own charge over both edges is the full-cycle energy, which the
* two edges' written energies must add up to whatever their split.
alter @v{{PIN_LC}}[pwl] = [ 0 0 {{T1}} 0 {{T1R}} {{VDD}} {{T2}} {{VDD}} {{T2R}} 0 ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qgnd_r integ i(vvgnd) from=0 to={{T2}}
meas tran qgnd_f integ i(vvgnd) from={{T2}} to={{TSTOP}}
meas tran qsup integ i(vvpwr) from=0 to={{TSTOP}}
meas tran ybeg find v({{OUTPUT}}) at=0
meas tran ymid find v({{OUTPUT}}) at={{T2}}
meas tran yend find v({{OUTPUT}}) at={{T_END}}
meas tran ymin_r min v({{OUTPUT}}) from=0 to={{T2}}
meas tran ymax_r max v({{OUTPUT}}) from=0 to={{T2}}
meas tran ymin_f min v({{OUTPUT}}) from={{T2}} to={{TSTOP}}
meas tran ymax_f max v({{OUTPUT}}) from={{T2}} to={{TSTOP}}
{{QIN}}
echo IRS {{KEY_R}}.qgnd $&qgnd_r
echo IRS {{KEY_R}}.ybeg $&ybeg
echo IRS {{KEY_R}}.yend $&ymid
echo IRS {{KEY_R}}.ymin $&ymin_r
echo IRS {{KEY_R}}.ymax $&ymax_r
echo IRS {{KEY_F}}.qgnd $&qgnd_f
echo IRS {{KEY_F}}.ybeg $&ymid
echo IRS {{KEY_F}}.yend $&yend
echo IRS {{KEY_F}}.ymin $&ymin_f
echo IRS {{KEY_F}}.ymax $&ymax_f
echo IRS {{KEY_CYCLE}}.qsup $&qsup
destroy all
