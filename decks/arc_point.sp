* arc {{PIN}}->{{OUTPUT}} grid point ({{I}},{{J}}): slew {{SLEW}} s (20-80 %), load {{LOAD}} F
alter @v{{PIN_LC}}[pulse] = [ 0 {{VDD}} {{T1}} {{TR}} {{TR}} {{PW}} {{PER}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran cf trig v({{PIN_NODE}}) val={{VIN_TH_R}} rise=1 targ v({{OUTPUT}}) val={{VOUT_TH_F}} fall=1
meas tran ft trig v({{OUTPUT}}) val={{V_HI_F}} fall=1 targ v({{OUTPUT}}) val={{V_LO_F}} fall=1
meas tran cr trig v({{PIN_NODE}}) val={{VIN_TH_F}} fall=1 targ v({{OUTPUT}}) val={{VOUT_TH_R}} rise=1
meas tran rt trig v({{OUTPUT}}) val={{V_LO_R}} rise=1 targ v({{OUTPUT}}) val={{V_HI_R}} rise=1
meas tran qf integ i(vvpwr) from={{T1}} to={{T2}}
meas tran qr integ i(vvpwr) from={{T2}} to={{T3}}
meas tran qbf integ i(vvpb) from={{T1}} to={{T2}}
meas tran qbr integ i(vvpb) from={{T2}} to={{T3}}
meas tran qinr integ i(v{{PIN_LC}}) from={{T1}} to={{T2}}
meas tran qinf integ i(v{{PIN_LC}}) from={{T2}} to={{T3}}
meas tran ylo find v({{OUTPUT}}) at={{T2_END}}
meas tran yhi find v({{OUTPUT}}) at={{T3_END}}
echo IRS {{PIN}}.{{I}}.{{J}}.cell_fall $&cf
echo IRS {{PIN}}.{{I}}.{{J}}.fall_transition $&ft
echo IRS {{PIN}}.{{I}}.{{J}}.cell_rise $&cr
echo IRS {{PIN}}.{{I}}.{{J}}.rise_transition $&rt
echo IRS {{PIN}}.{{I}}.{{J}}.q_fall $&qf
echo IRS {{PIN}}.{{I}}.{{J}}.q_rise $&qr
echo IRS {{PIN}}.{{I}}.{{J}}.q_fall_vpb $&qbf
echo IRS {{PIN}}.{{I}}.{{J}}.q_rise_vpb $&qbr
echo IRS {{PIN}}.{{I}}.{{J}}.qin_rise $&qinr
echo IRS {{PIN}}.{{I}}.{{J}}.qin_fall $&qinf
echo IRS {{PIN}}.{{I}}.{{J}}.v_end_fall $&ylo
echo IRS {{PIN}}.{{I}}.{{J}}.v_end_rise $&yhi
destroy all
