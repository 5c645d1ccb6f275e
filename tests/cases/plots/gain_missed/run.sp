* run at tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27
