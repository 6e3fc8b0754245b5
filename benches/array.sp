FlexCode drawn current core with its bias and trim DACs at mid code, half nodes held at 0.8 V

Vavdd avdd 0 {vdd}
Vbit_on bit_on 0 {vdd}
Iref avdd iref 125u

* 0.8 V is the switch pair's common node at ss_cold. Each half has its own 0 V sense source.
Vhalf half 0 0.8
Vs_h1a half h1a 0
Vs_h1b half h1b 0
Vs_h2a half h2a 0
Vs_h2b half h2b 0
Vs_h3a half h3a 0
Vs_h3b half h3b 0
Vs_h4a half h4a 0
Vs_h4b half h4b 0
Vs_h5a half h5a 0
Vs_h5b half h5b 0
Vs_h6a half h6a 0
Vs_h6b half h6b 0
Vs_h7a half h7a 0
Vs_h7b half h7b 0
Vs_h8a half h8a 0
Vs_h8b half h8b 0

* trim DACs at code 16
Xarray iref bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0 bit_on 0 0 0 0
+ h1a h1b h2a h2b h3a h3b h4a h4b h5a h5b h6a h6b h7a h7b h8a h8b avdd 0 source_array

.control
op
let h1a_ua = i(vs_h1a) * 1e6
let h1b_ua = i(vs_h1b) * 1e6
let h8a_ua = i(vs_h8a) * 1e6
let h8b_ua = i(vs_h8b) * 1e6
let iref_v = v(iref)
print h1a_ua h1b_ua h8a_ua h8b_ua iref_v
let current_ma = (i(vs_h1a) + i(vs_h1b) + i(vs_h2a) + i(vs_h2b) + i(vs_h3a) + i(vs_h3b) + i(vs_h4a) + i(vs_h4b) + i(vs_h5a) + i(vs_h5b) + i(vs_h6a) + i(vs_h6b) + i(vs_h7a) + i(vs_h7b) + i(vs_h8a) + i(vs_h8b)) * 1e3
print current_ma
.endc

.end
