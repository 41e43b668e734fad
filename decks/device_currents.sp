* {{DEV}}: the operating point's current parts (BSIM4): drain current,
* bulk-drain and bulk-source junction currents, drain and source GIDL, and
* the impact-ionisation substrate current
let d{{K}}_id = @m.{{INST}}.{{DEV}}.m{{MODEL}}[id]
let d{{K}}_ibd = @m.{{INST}}.{{DEV}}.m{{MODEL}}[ibd]
let d{{K}}_ibs = @m.{{INST}}.{{DEV}}.m{{MODEL}}[ibs]
let d{{K}}_igidl = @m.{{INST}}.{{DEV}}.m{{MODEL}}[igidl]
let d{{K}}_igisl = @m.{{INST}}.{{DEV}}.m{{MODEL}}[igisl]
let d{{K}}_isub = @m.{{INST}}.{{DEV}}.m{{MODEL}}[isub]
echo IRS leak.s{{S}}.{{DEV}}.id $&d{{K}}_id
echo IRS leak.s{{S}}.{{DEV}}.ibd $&d{{K}}_ibd
echo IRS leak.s{{S}}.{{DEV}}.ibs $&d{{K}}_ibs
echo IRS leak.s{{S}}.{{DEV}}.igidl $&d{{K}}_igidl
echo IRS leak.s{{S}}.{{DEV}}.igisl $&d{{K}}_igisl
echo IRS leak.s{{S}}.{{DEV}}.isub $&d{{K}}_isub
