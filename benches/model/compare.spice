Model tone against the transistor tone, harmonic by harmonic

* The model bench fills in the levels of harmonics 0 to 17 in dBc, the
* model's from its tone and the transistors' from the block bench. The
* source and the operating point are there because ngspice in batch mode
* fails a control block that runs no analysis.
vnone none 0 0

.control
set num_threads=1
op
compose model_dbc values {$MODEL_DBC}
compose transistor_dbc values {$TRANSISTOR_DBC}
let compare_model = model_dbc
let compare_reference = transistor_dbc
compose compare_harmonics values 2 3 5
source $ROOT/meas/compare.ctl

let model_h2_dbc = model_dbc[2]
let model_h3_dbc = model_dbc[3]
let model_h5_dbc = model_dbc[5]
let transistor_h2_dbc = transistor_dbc[2]
let transistor_h3_dbc = transistor_dbc[3]
let transistor_h5_dbc = transistor_dbc[5]
let h2_diff_db = compare_difference[0]
let h3_diff_db = compare_difference[1]
let h5_diff_db = compare_difference[2]
let h2_error_db = compare_error[0]
let h3_error_db = compare_error[1]
let h5_error_db = compare_error[2]
print model_h2_dbc model_h3_dbc model_h5_dbc
print transistor_h2_dbc transistor_h3_dbc transistor_h5_dbc
print h2_diff_db h3_diff_db h5_diff_db
print h2_error_db h3_error_db h5_error_db
.endc

.end
