* creinvn_2 beside sg13g2_einvn_2, both extracted, 10 fF load, 60 ps input ramps

.param vdd = 1.2
.param slew = 60p
.temp 25
.lib cornerMOSlv.lib mos_tt

.include ../../extracted/creinvn_2.spice
.include ../../extracted/sg13g2_einvn_2.spice

vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 {1n + slew} {vdd} 3n {vdd} {3n + slew} 0)

xcr a 0 z_cr vdd 0 creinvn_2
xkit z_kit a 0 vdd 0 sg13g2_einvn_2
cl_cr z_cr 0 10f
cl_kit z_kit 0 10f

.tran 1p 9n
.meas tran cr_fall trig v(a) val='vdd/2' rise=1 targ v(z_cr) val='vdd/2' fall=1
.meas tran cr_rise trig v(a) val='vdd/2' fall=1 targ v(z_cr) val='vdd/2' rise=1
.meas tran kit_fall trig v(a) val='vdd/2' rise=1 targ v(z_kit) val='vdd/2' fall=1
.meas tran kit_rise trig v(a) val='vdd/2' fall=1 targ v(z_kit) val='vdd/2' rise=1
.meas tran cr_slew_fall trig v(z_cr) val='0.8*vdd' fall=1 targ v(z_cr) val='0.2*vdd' fall=1
.meas tran kit_slew_fall trig v(z_kit) val='0.8*vdd' fall=1 targ v(z_kit) val='0.2*vdd' fall=1
.meas tran cr_slew_rise trig v(z_cr) val='0.2*vdd' rise=1 targ v(z_cr) val='0.8*vdd' rise=1
.meas tran kit_slew_rise trig v(z_kit) val='0.2*vdd' rise=1 targ v(z_kit) val='0.8*vdd' rise=1

.control
set num_threads = 1
.endc
.end
