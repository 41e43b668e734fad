* leakage state {{K}}: when "{{WHEN}}"
{{SET_INPUTS}}
op
let leak{{K}} = -i(vvpwr) - i(vvpb)
let leakb{{K}} = -i(vvpb)
echo IRS leak.s{{K}} $&leak{{K}}
echo IRS leak.s{{K}}.vpb $&leakb{{K}}
{{DEVICE_CURRENTS}}
destroy all
