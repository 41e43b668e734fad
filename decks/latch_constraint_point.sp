* {{KIND}} {{DATA}} {{EDGE}} vs {{ENABLE}} grid point ({{I}},{{J}}), {{TAG}} offset {{OFFSET}} s: {{ENABLE}} slew {{SLEW_EN}} s, {{DATA}} slew {{SLEW_DATA}} s (20-80 %), load {{LOAD}} F
* {{SEQUENCE}}
* Pass or fail is judged from these records outside ngspice
* (sim::constraint::judge): {{CRITERION}}
alter @v{{EN_LC}}[pwl] = [ {{EN_PWL}} ]
alter @v{{DATA_LC}}[pwl] = [ {{DATA_PWL}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran dq trig v({{DATA_LC}}) val={{VIN_TH}} {{DATA_EDGE}}=1 targ v({{OUTPUT}}) val={{VOUT_TH}} {{OUT_EDGE}}=1
meas tran ymax max v({{OUTPUT}}) from=0 to={{T_CHK}}
meas tran ymin min v({{OUTPUT}}) from=0 to={{T_CHK}}
meas tran yend find v({{OUTPUT}}) at={{T_CHK}}
echo IRS {{ID}}.dq $&dq
echo IRS {{ID}}.v_max $&ymax
echo IRS {{ID}}.v_min $&ymin
echo IRS {{ID}}.v_end $&yend
destroy all
