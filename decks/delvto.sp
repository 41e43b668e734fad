let dv{{K}} = @m.{{INST}}.{{DEV}}.m{{MODEL}}[delvto] + ({{SHIFT}})
alter @m.{{INST}}.{{DEV}}.m{{MODEL}}[delvto] = $&dv{{K}}
