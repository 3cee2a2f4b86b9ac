Model table printing: an overflowed value stops the table
* expect-fail print: error: big value 1 is not finite
v1 a 0 1
r1 a 0 1k
.control
op
set print_name = big
let print_values = vector(3)
let print_values[1] = 1e31
let print_columns = 3
let print_first = 0
source $ROOT/meas/model_print.ctl
.endc
.end
