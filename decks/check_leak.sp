* leakage state {{K}}: when "{{WHEN}}"
{{SET_INPUTS}}
op
let ignd = i(vvgnd)
echo IRS leak.s{{K}} $&ignd
destroy all
