* arc {{LABEL}} -> {{OUTPUT}} ({{SENSE}}) grid point ({{I}},{{J}}): slew {{SLEW}} s (20-80 %), load {{LOAD}} F
* The input rises at T1 and falls at T2; the output falls in {{F_FROM}}..{{F_TO}} and rises in {{R_FROM}}..{{R_TO}}.
alter @v{{PIN_LC}}[pulse] = [ 0 {{VDD}} {{T1}} {{TR}} {{TR}} {{PW}} {{PER}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran cf trig v({{PIN_NODE}}) val={{VIN_TH_CF}} {{IN_EDGE_CF}}=1 targ v({{OUTPUT}}) val={{VOUT_TH_F}} fall=1
meas tran ft trig v({{OUTPUT}}) val={{V_HI_F}} fall=1 targ v({{OUTPUT}}) val={{V_LO_F}} fall=1
meas tran cr trig v({{PIN_NODE}}) val={{VIN_TH_CR}} {{IN_EDGE_CR}}=1 targ v({{OUTPUT}}) val={{VOUT_TH_R}} rise=1
meas tran rt trig v({{OUTPUT}}) val={{V_LO_R}} rise=1 targ v({{OUTPUT}}) val={{V_HI_R}} rise=1
meas tran qf integ i(vvpwr) from={{F_FROM}} to={{F_TO}}
meas tran qr integ i(vvpwr) from={{R_FROM}} to={{R_TO}}
meas tran qbf integ i(vvpb) from={{F_FROM}} to={{F_TO}}
meas tran qbr integ i(vvpb) from={{R_FROM}} to={{R_TO}}
meas tran qinr integ i(v{{PIN_LC}}) from={{T1}} to={{T2}}
meas tran qinf integ i(v{{PIN_LC}}) from={{T2}} to={{T3}}
meas tran ylo find v({{OUTPUT}}) at={{F_END}}
meas tran yhi find v({{OUTPUT}}) at={{R_END}}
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
