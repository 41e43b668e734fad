* pin {{PIN}} grid point ({{I}},{{J}}): one full cycle, input up then down, supply
* energy from VPWR over the cycle (start and end in the same settled state)
alter @v{{PIN_LC}}[pwl] = [ 0 0 {{T1}} 0 {{T1R}} {{VDD}} {{T2}} {{VDD}} {{T2R}} 0 ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qsup integ i(vvpwr) from=0 to={{TSTOP}}
meas tran ymid find v({{OUTPUT}}) at={{T2}}
meas tran yend find v({{OUTPUT}}) at={{T_END}}
echo IRS {{KEY}}.qsup $&qsup
echo IRS {{KEY}}.ymid $&ymid
echo IRS {{KEY}}.yend $&yend
destroy all
