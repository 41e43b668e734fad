* arc {{LABEL}}: the output with the pin at {{V}} V and the side inputs at the
* arc's vector, by `op` (one end point of the DC transfer; timing_sense)
alter @v{{PIN_LC}}[pwl] = [ 0 {{V}} 1 {{V}} ]
op
let yo = v({{OUTPUT}})
echo IRS {{KEY}} $&yo
destroy all
