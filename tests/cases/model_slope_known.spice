Charge slope: outp charges 0.2 k fC apart and outn charges -0.1 k fC apart over 0.1 V either side
* expect tap0_p_rise 1e-15 1e-21
* expect tap0_p_fall 2e-15 1e-21
* expect tap0_n_rise -0.5e-15 1e-21
* expect tap0_n_fall -1e-15 1e-21
* expect tap7_p_fall 16e-15 1e-21
* expect tap7_n_rise -7.5e-15 1e-21
v1 a 0 1
r1 a 0 1k
.control
op
compose slope_high_p values (10e-15) (11e-15) (12e-15) (13e-15) (14e-15) (15e-15) (16e-15) (17e-15) (18e-15) (19e-15) (20e-15) (21e-15) (22e-15) (23e-15) (24e-15) (25e-15)
compose slope_low_p values (9.8e-15) (10.6e-15) (11.4e-15) (12.2e-15) (13e-15) (13.8e-15) (14.6e-15) (15.4e-15) (16.2e-15) (17e-15) (17.8e-15) (18.6e-15) (19.4e-15) (20.2e-15) (21e-15) (21.8e-15)
compose slope_high_n values (20e-15) (21e-15) (22e-15) (23e-15) (24e-15) (25e-15) (26e-15) (27e-15) (28e-15) (29e-15) (30e-15) (31e-15) (32e-15) (33e-15) (34e-15) (35e-15)
compose slope_low_n values (20.1e-15) (21.2e-15) (22.3e-15) (23.4e-15) (24.5e-15) (25.6e-15) (26.7e-15) (27.8e-15) (28.9e-15) (30e-15) (31.1e-15) (32.2e-15) (33.3e-15) (34.4e-15) (35.5e-15) (36.6e-15)
let slope_step = 0.1
source $ROOT/meas/model_slope.ctl
let tap0_p_rise = slope_result[0]
let tap0_p_fall = slope_result[1]
let tap0_n_rise = slope_result[2]
let tap0_n_fall = slope_result[3]
let tap7_p_fall = slope_result[29]
let tap7_n_rise = slope_result[30]
print tap0_p_rise tap0_p_fall tap0_n_rise tap0_n_fall tap7_p_fall tap7_n_rise
.endc
.end
