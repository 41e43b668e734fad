* latch arc {{ARC}} (rising_edge) grid point ({{I}},{{J}}): slew {{SLEW}} s (20-80 %), load {{LOAD}} F.
* {{ENABLE}} and {{DATA}} are PWL sources. The cell's state is written by an
* enable pulse ({{DATA}} high, {{ENABLE}} up at 2e-11 s and down at {{T_W}}),
* so the tran does not start from a transparent operating point; then
* {{DATA}} falls and {{ENABLE}} rises with the grid's ramp at {{T1}}: {{OUTPUT}}
* falls first (the cell deck measures its rise first). {{ENABLE}} closes,
* {{DATA}} rises and {{ENABLE}} rises again at {{T2}}: {{OUTPUT}} rises. Each
* measured window runs from its enable ramp's start to just before the
* enable closes; the energy of each is from the ground-side charge.
alter @v{{EN_LC}}[pwl] = [ {{EN_PWL}} ]
alter @v{{DATA_LC}}[pwl] = [ {{DATA_PWL}} ]
alter cload {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran tin_f when v({{EN_LC}})={{VIN_TH}} rise=1 td={{T1}}
meas tran tout_f when v({{OUTPUT}})={{VOUT_TH_F}} fall=1 td={{T1}}
meas tran thi_f when v({{OUTPUT}})={{V_HI_F}} fall=1 td={{T1}}
meas tran tlo_f when v({{OUTPUT}})={{V_LO_F}} fall=1 td={{T1}}
meas tran qgnd_f integ i(vvgnd) from={{T1}} to={{T1_END}}
meas tran ybeg_f find v({{OUTPUT}}) at={{T1}}
meas tran yend_f find v({{OUTPUT}}) at={{T1_LAST}}
meas tran tin_r when v({{EN_LC}})={{VIN_TH}} rise=1 td={{T2}}
meas tran tout_r when v({{OUTPUT}})={{VOUT_TH_R}} rise=1 td={{T2}}
meas tran tlo_r when v({{OUTPUT}})={{V_LO_R}} rise=1 td={{T2}}
meas tran thi_r when v({{OUTPUT}})={{V_HI_R}} rise=1 td={{T2}}
meas tran qgnd_r integ i(vvgnd) from={{T2}} to={{T2_END}}
meas tran ybeg_r find v({{OUTPUT}}) at={{T2}}
meas tran yend_r find v({{OUTPUT}}) at={{T2_LAST}}
{{QIN}}
echo IRS {{KEY_F}}.tin $&tin_f
echo IRS {{KEY_F}}.tout $&tout_f
echo IRS {{KEY_F}}.tlo $&tlo_f
echo IRS {{KEY_F}}.thi $&thi_f
echo IRS {{KEY_F}}.qgnd $&qgnd_f
echo IRS {{KEY_F}}.ybeg $&ybeg_f
echo IRS {{KEY_F}}.yend $&yend_f
echo IRS {{KEY_R}}.tin $&tin_r
echo IRS {{KEY_R}}.tout $&tout_r
echo IRS {{KEY_R}}.tlo $&tlo_r
echo IRS {{KEY_R}}.thi $&thi_r
echo IRS {{KEY_R}}.qgnd $&qgnd_r
echo IRS {{KEY_R}}.ybeg $&ybeg_r
echo IRS {{KEY_R}}.yend $&yend_r
destroy all
