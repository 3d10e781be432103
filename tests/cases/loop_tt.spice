* Typical corner for the loop bench's deck tests
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
