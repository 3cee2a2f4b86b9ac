Charge slope: a step of zero
* expect-fail slope: error: the step is not positive
v1 a 0 1
r1 a 0 1k
.control
op
compose slope_high_p values (10e-15) (11e-15) (12e-15) (13e-15) (14e-15) (15e-15) (16e-15) (17e-15) (18e-15) (19e-15) (20e-15) (21e-15) (22e-15) (23e-15) (24e-15) (25e-15)
compose slope_low_p values (9.8e-15) (10.6e-15) (11.4e-15) (12.2e-15) (13e-15) (13.8e-15) (14.6e-15) (15.4e-15) (16.2e-15) (17e-15) (17.8e-15) (18.6e-15) (19.4e-15) (20.2e-15) (21e-15) (21.8e-15)
compose slope_high_n values (20e-15) (21e-15) (22e-15) (23e-15) (24e-15) (25e-15) (26e-15) (27e-15) (28e-15) (29e-15) (30e-15) (31e-15) (32e-15) (33e-15) (34e-15) (35e-15)
compose slope_low_n values (20.1e-15) (21.2e-15) (22.3e-15) (23.4e-15) (24.5e-15) (25.6e-15) (26.7e-15) (27.8e-15) (28.9e-15) (30e-15) (31.1e-15) (32.2e-15) (33.3e-15) (34.4e-15) (35.5e-15) (36.6e-15)
let slope_step = 0
source $ROOT/meas/model_slope.ctl
.endc
.end
