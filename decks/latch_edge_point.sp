* latch arc {{LABEL}} -> {{OUTPUT}} (rising_edge) grid point ({{I}},{{J}}): slew {{SLEW}} s (20-80 %), load {{LOAD}} F
* {{ENABLE}} starts high with {{DATA}} low (transparent: the operating point is
* the stored 0), closes at {{T_C1}}, {{DATA}} rises while it is closed, and
* {{ENABLE}} rises at {{T1}}: {{OUTPUT}} rises. {{ENABLE}} closes again at {{T_C2}},
* {{DATA}} falls, and {{ENABLE}} rises at {{T2}}: {{OUTPUT}} falls. Every edge
* of {{ENABLE}} has the grid's ramp; {{DATA}}'s edges are fast and fall
* outside the two measured windows. The output's high level is read just
* before the second rise (it must have held through the closing edge and
* the data's fall), its low level at the end.
alter @v{{EN_LC}}[pulse] = [ {{VDD}} 0 {{T_C1}} {{TR}} {{TR}} {{PW_LOW}} {{PER}} ]
alter @v{{DATA_LC}}[pulse] = [ 0 {{VDD}} {{T_D1}} {{TF}} {{TF}} {{PW_D}} {{PER_D}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran cr trig v({{EN_NODE}}) val={{VIN_TH_R}} rise=1 targ v({{OUTPUT}}) val={{VOUT_TH_R}} rise=1
meas tran rt trig v({{OUTPUT}}) val={{V_LO_R}} rise=1 targ v({{OUTPUT}}) val={{V_HI_R}} rise=1
meas tran cf trig v({{EN_NODE}}) val={{VIN_TH_R}} rise=2 targ v({{OUTPUT}}) val={{VOUT_TH_F}} fall=1
meas tran ft trig v({{OUTPUT}}) val={{V_HI_F}} fall=1 targ v({{OUTPUT}}) val={{V_LO_F}} fall=1
meas tran qr integ i(vvpwr) from={{T1}} to={{T_C2}}
meas tran qf integ i(vvpwr) from={{T2}} to={{T3}}
meas tran qbr integ i(vvpb) from={{T1}} to={{T_C2}}
meas tran qbf integ i(vvpb) from={{T2}} to={{T3}}
meas tran qinr integ i(v{{EN_LC}}) from={{T1}} to={{T_C2}}
meas tran qinf integ i(v{{EN_LC}}) from={{T_C2}} to={{T_D2}}
meas tran yhi find v({{OUTPUT}}) at={{R_END}}
meas tran ylo find v({{OUTPUT}}) at={{F_END}}
echo IRS {{ID}}.{{I}}.{{J}}.cell_fall $&cf
echo IRS {{ID}}.{{I}}.{{J}}.fall_transition $&ft
echo IRS {{ID}}.{{I}}.{{J}}.cell_rise $&cr
echo IRS {{ID}}.{{I}}.{{J}}.rise_transition $&rt
echo IRS {{ID}}.{{I}}.{{J}}.q_fall $&qf
echo IRS {{ID}}.{{I}}.{{J}}.q_rise $&qr
echo IRS {{ID}}.{{I}}.{{J}}.q_fall_vpb $&qbf
echo IRS {{ID}}.{{I}}.{{J}}.q_rise_vpb $&qbr
echo IRS {{ID}}.{{I}}.{{J}}.qin_rise $&qinr
echo IRS {{ID}}.{{I}}.{{J}}.qin_fall $&qinf
echo IRS {{ID}}.{{I}}.{{J}}.v_end_fall $&ylo
echo IRS {{ID}}.{{I}}.{{J}}.v_end_rise $&yhi
destroy all
