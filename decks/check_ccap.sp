* pin {{PIN}}: copy r is charged from 0 V and copy f discharged from VDD by a
* constant current {{I0}} A (1 ps onset); the time to reach the other rail
* gives the charge the pin took over its full swing.
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran trise when v({{PIN_R}})={{VDD}} rise=1
meas tran tfall when v({{PIN_F}})=0 fall=1
meas tran yr find v({{OUT_R}}) when v({{PIN_R}})={{VDD}} rise=1
meas tran yf find v({{OUT_F}}) when v({{PIN_F}})=0 fall=1
echo IRS {{PIN}}.ccap.trise $&trise
echo IRS {{PIN}}.ccap.tfall $&tfall
echo IRS {{PIN}}.ccap.yr $&yr
echo IRS {{PIN}}.ccap.yf $&yf
destroy all
