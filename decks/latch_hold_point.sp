* latch input-pin power {{LABEL}}: {{OUTPUT}} held {{LEVEL}}; slew point {{I}}: {{SLEW}} s (20-80 %), load {{LOAD}} F
* {{ENABLE}} starts high with {{DATA}} at the state held (transparent: the
* operating point is that state). {{SEQUENCE}}
* VDD times the charge VPWR and VPB deliver over each edge of {{PIN}} in its
* second cycle is the energy written for that edge; the output must hold
* from its first edge ({{T1}}) to the end.
alter @v{{EN_LC}}[pulse] = [ {{EN_PULSE}} ]
alter @v{{DATA_LC}}[pulse] = [ {{DATA_PULSE}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qr integ i(vvpwr) from={{R_FROM}} to={{R_TO}}
meas tran qf integ i(vvpwr) from={{F_FROM}} to={{F_TO}}
meas tran qbr integ i(vvpb) from={{R_FROM}} to={{R_TO}}
meas tran qbf integ i(vvpb) from={{F_FROM}} to={{F_TO}}
meas tran qinr integ i(v{{PIN_LC}}) from={{R_FROM}} to={{R_TO}}
meas tran qinf integ i(v{{PIN_LC}}) from={{F_FROM}} to={{F_TO}}
meas tran ymin min v({{OUTPUT}}) from={{T1}} to={{TSTOP}}
meas tran ymax max v({{OUTPUT}}) from={{T1}} to={{TSTOP}}
echo IRS hold.{{ID}}.{{I}}.q_rise $&qr
echo IRS hold.{{ID}}.{{I}}.q_fall $&qf
echo IRS hold.{{ID}}.{{I}}.q_rise_vpb $&qbr
echo IRS hold.{{ID}}.{{I}}.q_fall_vpb $&qbf
echo IRS hold.{{ID}}.{{I}}.qin_rise $&qinr
echo IRS hold.{{ID}}.{{I}}.qin_fall $&qinf
echo IRS hold.{{ID}}.{{I}}.v_min $&ymin
echo IRS hold.{{ID}}.{{I}}.v_max $&ymax
destroy all
