* run at ss, 2.7 V, -40 C, res wcs, cap wcs, hbt wcs
.lib cornerMOShv.lib mos_ss
.temp -40
