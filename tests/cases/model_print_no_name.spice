Model table printing: values without a name
* expect-fail print: error: no name set in print_name
v1 a 0 1
r1 a 0 1k
.control
op
let print_values = vector(2)
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
.endc
.end
