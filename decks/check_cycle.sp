* arc {{ARC}} grid point ({{I}},{{J}}): one full cycle, input up then down as in the
* cell deck, so that the falling edge starts from the state the rising edge
* left (a node no device drives keeps the charge that edge left on it, not
* its DC value). The supply energy from VPWR over the cycle (start and end
* in the same settled state); the falling edge's crossing times and its
* ground-side charge over its own window, from {{T2}}.
alter @v{{PIN_LC}}[pwl] = [ 0 0 {{T1}} 0 {{T1R}} {{VDD}} {{T2}} {{VDD}} {{T2R}} 0 ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qsup integ i(vvpwr) from=0 to={{TSTOP}}
meas tran ymid find v({{OUTPUT}}) at={{T2}}
meas tran yend find v({{OUTPUT}}) at={{T_END}}
meas tran tin when v({{PIN_LC}})={{VIN_TH}} fall=1 td={{T2}}
meas tran tout when v({{OUTPUT}})={{VOUT_TH}} {{OUT_DIR}}=1 td={{T2}}
meas tran tlo when v({{OUTPUT}})={{V_LO}} {{OUT_DIR}}=1 td={{T2}}
meas tran thi when v({{OUTPUT}})={{V_HI}} {{OUT_DIR}}=1 td={{T2}}
meas tran qgnd integ i(vvgnd) from={{T2}} to={{TSTOP}}
{{QIN}}
echo IRS {{KEY}}.qsup $&qsup
echo IRS {{KEY}}.ymid $&ymid
echo IRS {{KEY}}.yend $&yend
echo IRS {{FALL_KEY}}.tin $&tin
echo IRS {{FALL_KEY}}.tout $&tout
echo IRS {{FALL_KEY}}.tlo $&tlo
echo IRS {{FALL_KEY}}.thi $&thi
echo IRS {{FALL_KEY}}.qgnd $&qgnd
echo IRS {{FALL_KEY}}.ybeg $&ymid
echo IRS {{FALL_KEY}}.yend $&yend
destroy all
