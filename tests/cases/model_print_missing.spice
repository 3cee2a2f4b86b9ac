Model table printing: no values
* expect-fail print: error: no vector print_values
v1 a 0 1
r1 a 0 1k
.control
op
set print_name = empty
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
.endc
.end
