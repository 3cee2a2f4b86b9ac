Model table printing: a single value
* expect print_lines 1 0
* expect-fail param tap_v0 0 0 1.69935
* The runner reads only "name = value" figures, so this case exits 1 on
* purpose and is judged by the line it printed.
v1 a 0 1
r1 a 0 1k
.control
op
set print_name = tap_v0
let print_values = 1.69935
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
print print_lines
quit 1
.endc
.end
