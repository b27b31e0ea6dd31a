* poplna linear stand-in header
.param vdd=1.8
.param iref_scale=1
.temp 27
