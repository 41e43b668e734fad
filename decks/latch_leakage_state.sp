* leakage state {{K}}: when "{{WHEN}}"
let leak{{K}} = -i(vvpwr{{K}}) - i(vvpb{{K}})
let leakb{{K}} = -i(vvpb{{K}})
echo IRS leak.s{{K}} $&leak{{K}}
echo IRS leak.s{{K}}.vpb $&leakb{{K}}
let out{{K}} = v({{OUTPUT}}{{K}})
echo IRS leak.s{{K}}.out $&out{{K}}
{{DEVICE_CURRENTS}}
