* arc {{ARC}} grid point ({{I}},{{J}}), input rising: a tran of its own from the
* settled state (the cell deck's rising edge starts from its operating point
* too), PWL ramp {{TR}} s (20-80 % slew {{SLEW}} s), load {{LOAD}} F
alter @v{{PIN_LC}}[pwl] = [ 0 0 {{T1}} 0 {{T1R}} {{VDD}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran tin when v({{PIN_LC}})={{VIN_TH}} rise=1
meas tran tout when v({{OUTPUT}})={{VOUT_TH}} {{OUT_DIR}}=1
meas tran tlo when v({{OUTPUT}})={{V_LO}} {{OUT_DIR}}=1
meas tran thi when v({{OUTPUT}})={{V_HI}} {{OUT_DIR}}=1
meas tran qgnd integ i(vvgnd) from=0 to={{TSTOP}}
meas tran ybeg find v({{OUTPUT}}) at=0
meas tran yend find v({{OUTPUT}}) at={{T_END}}
{{QIN}}
echo IRS {{KEY}}.tin $&tin
echo IRS {{KEY}}.tout $&tout
echo IRS {{KEY}}.tlo $&tlo
echo IRS {{KEY}}.thi $&thi
echo IRS {{KEY}}.qgnd $&qgnd
echo IRS {{KEY}}.ybeg $&ybeg
echo IRS {{KEY}}.yend $&yend
destroy all
