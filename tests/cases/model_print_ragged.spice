Model table printing: five values cannot make rows of two
* expect-fail print: error: ragged has 5 values, not rows of 2
v1 a 0 1
r1 a 0 1k
.control
op
set print_name = ragged
let print_values = vector(5)
let print_columns = 2
let print_first = 0
source $ROOT/meas/model_print.ctl
.endc
.end
