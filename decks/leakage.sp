* leakage state {{K}}: when "{{WHEN}}"
{{SET_INPUTS}}
op
let leak{{K}} = -i(vvpwr)
echo IRS leak.s{{K}} $&leak{{K}}
destroy all
