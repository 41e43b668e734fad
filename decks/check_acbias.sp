* pin {{PIN}} bias point {{K}}: input at {{VIN}} V, small-signal input admittance
alter v{{PIN_LC}} dc = {{VIN}}
ac dec 1 {{F_LO}} {{F_HI}}
let cin = -imag(i(v{{PIN_LC}}))/(2*pi*frequency)
{{ECHO}}
destroy all
