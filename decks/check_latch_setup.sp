* setup of a {{EDGE}} {{DATA}} edge, point ({{GI}},{{DJ}}), candidate {{K}}: {{ENABLE}} slew {{G_SLEW}} s, {{DATA}} slew
* {{D_SLEW}} s (20-80 %), setup {{S}} s from {{DATA}}'s crossing of {{VTH_D}} V to {{ENABLE}}'s
* of {{VTH_G}} V. {{ENABLE}} high from the start (the operating point holds {{DATA}}'s
* old value), {{DATA}} takes the new one, {{ENABLE}} falls; the output at the end
* of the hold shows which value the latch kept.
alter @v{{DATA_LC}}[pwl] = [ {{DATA_PWL}} ]
alter @v{{EN_LC}}[pwl] = [ {{EN_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran yq find v({{OUTPUT}}) at={{T_LAST}}
echo IRS {{KEY}}.q $&yq
destroy all
