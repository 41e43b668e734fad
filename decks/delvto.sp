let dv{{K}} = @m.xdut.{{DEV}}.m{{MODEL}}[delvto] + ({{SHIFT}})
alter @m.xdut.{{DEV}}.m{{MODEL}}[delvto] = $&dv{{K}}
