* leakage state {{K}}: inputs {{VECTOR}}; the state is named by these levels
* and the output's level read back here
{{SET_INPUTS}}
op
let ignd = i(vvgnd)
let yo = v({{OUTPUT}})
echo IRS leak.s{{K}} $&ignd
echo IRS leak.s{{K}}.out $&yo
destroy all
