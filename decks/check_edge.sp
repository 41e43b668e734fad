* pin {{PIN}} grid point ({{I}},{{J}}), input {{IN_EDGE}}: a tran of its own from
* the settled state, PWL ramp {{TR}} s (20-80 % slew {{SLEW}} s), load {{LOAD}} F
alter @v{{PIN_LC}}[pwl] = [ 0 {{V0}} {{T1}} {{V0}} {{T1R}} {{V1}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran tin when v({{PIN_LC}})={{VIN_TH}} {{IN_DIR}}=1
meas tran tout when v({{OUTPUT}})={{VOUT_TH}} {{OUT_DIR}}=1
meas tran tlo when v({{OUTPUT}})={{V_LO}} {{OUT_DIR}}=1
meas tran thi when v({{OUTPUT}})={{V_HI}} {{OUT_DIR}}=1
meas tran qgnd integ i(vvgnd) from=0 to={{TSTOP}}
meas tran ybeg find v({{OUTPUT}}) at={{T0}}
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
