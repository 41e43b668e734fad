* leakage state {{K}}: written by the sequence below and held by a transient,
* not solved for by an operating point; it is named by where the sequence
* leaves the inputs and the output's level read back at the end:
* {{SEQUENCE}} The ground-side current (VGND and VNB) is averaged over the
* last {{WINDOW}} s of a {{TSTOP}} s hold, when only leakage moves charge.
alter @v{{EN_LC}}[pwl] = [ {{EN_PWL}} ]
alter @v{{DATA_LC}}[pwl] = [ {{DATA_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran qleak integ i(vvgnd) from={{T_A}} to={{TSTOP}}
meas tran yo find v({{OUTPUT}}) at={{T_LAST}}
let ileak = qleak / {{WINDOW}}
echo IRS leak.s{{K}} $&ileak
echo IRS leak.s{{K}}.out $&yo
destroy all
