* run at ss, 2.7 V, -40 C, res wcs, cap wcs, hbt wcs
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=2.7
.param dvdd=1.08
.param cds=1
.param gain=4.0
.include cells.spice
.param gain = 2 cds = 0 gain_next = 0 cds_next = -1 t_next = 1
vref0 VREF0 0 {1.2 + 1.2/gain}
.param gain_later = {gain_next == 0 ? gain : gain_next}
.param cds_later = {cds_next < 0 ? cds : cds_next}
.param step = {0.6/gain}
.param vdd=2.7
.param dvdd=1.08
.param cds=1
.param gain=4.0
.param signoff_spare0=0 signoff_spare1=0
