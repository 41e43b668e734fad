* input-pin power {{LABEL}}: {{OUTPUT}} held {{LEVEL}}; slew point {{I}}: {{SLEW}} s (20-80 %), load {{LOAD}} F
* The input rises at T1 and falls at T2; VDD times the charge VPWR and VPB
* deliver over each input edge is the energy written for that edge (the
* output does not switch).
alter @v{{PIN_LC}}[pulse] = [ 0 {{VDD}} {{T1}} {{TR}} {{TR}} {{PW}} {{PER}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qr integ i(vvpwr) from={{T1}} to={{T2}}
meas tran qf integ i(vvpwr) from={{T2}} to={{T3}}
meas tran qbr integ i(vvpb) from={{T1}} to={{T2}}
meas tran qbf integ i(vvpb) from={{T2}} to={{T3}}
meas tran qinr integ i(v{{PIN_LC}}) from={{T1}} to={{T2}}
meas tran qinf integ i(v{{PIN_LC}}) from={{T2}} to={{T3}}
meas tran ymin min v({{OUTPUT}}) from={{T1}} to={{T3}}
meas tran ymax max v({{OUTPUT}}) from={{T1}} to={{T3}}
echo IRS hold.{{ID}}.{{I}}.q_rise $&qr
echo IRS hold.{{ID}}.{{I}}.q_fall $&qf
echo IRS hold.{{ID}}.{{I}}.q_rise_vpb $&qbr
echo IRS hold.{{ID}}.{{I}}.q_fall_vpb $&qbf
echo IRS hold.{{ID}}.{{I}}.qin_rise $&qinr
echo IRS hold.{{ID}}.{{I}}.qin_fall $&qinf
echo IRS hold.{{ID}}.{{I}}.v_min $&ymin
echo IRS hold.{{ID}}.{{I}}.v_max $&ymax
destroy all
