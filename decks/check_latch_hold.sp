* latch input-pin power {{LABEL}}: {{OUTPUT}} {{LEVEL}}; slew point {{I}}: PWL ramp {{TR}} s
* (20-80 % slew {{SLEW}} s), load {{LOAD}} F. {{WRITE}} {{SEQUENCE}}
* Each edge's window gives the charge that left through VGND/VNB, the input
* sources' charge and the output's level at each end; their balance with
* the load's change of charge is the charge the supply delivered. The
* supply's own charge over both windows (one whole pulse of {{PIN}}) is the
* full-cycle energy, whatever the split between the two edges.
alter @v{{EN_LC}}[pwl] = [ {{EN_PWL}} ]
alter @v{{DATA_LC}}[pwl] = [ {{DATA_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qgnd_1 integ i(vvgnd) from={{T1}} to={{T2}}
meas tran qgnd_2 integ i(vvgnd) from={{T2}} to={{T3}}
meas tran qsup integ i(vvpwr) from={{T1}} to={{T3}}
meas tran y1 find v({{OUTPUT}}) at={{T1}}
meas tran y2 find v({{OUTPUT}}) at={{T2}}
meas tran y3 find v({{OUTPUT}}) at={{T3_LAST}}
meas tran ymin_1 min v({{OUTPUT}}) from={{T1}} to={{T2}}
meas tran ymax_1 max v({{OUTPUT}}) from={{T1}} to={{T2}}
meas tran ymin_2 min v({{OUTPUT}}) from={{T2}} to={{T3}}
meas tran ymax_2 max v({{OUTPUT}}) from={{T2}} to={{T3}}
{{QIN}}
echo IRS {{KEY_1}}.qgnd $&qgnd_1
echo IRS {{KEY_1}}.ybeg $&y1
echo IRS {{KEY_1}}.yend $&y2
echo IRS {{KEY_1}}.ymin $&ymin_1
echo IRS {{KEY_1}}.ymax $&ymax_1
echo IRS {{KEY_2}}.qgnd $&qgnd_2
echo IRS {{KEY_2}}.ybeg $&y2
echo IRS {{KEY_2}}.yend $&y3
echo IRS {{KEY_2}}.ymin $&ymin_2
echo IRS {{KEY_2}}.ymax $&ymax_2
echo IRS {{KEY_CYCLE}}.qsup $&qsup
destroy all
