Model table printing: two rows of three values, row after row
* expect print_lines 6 0
* expect-fail param gain 0 0 1E-06
* expect-fail param gain 0 2 -3E-06
* expect-fail param gain 1 0 4E-15
* expect-fail param gain 1 2 6.25
* The runner reads only "name = value" figures, so this case exits 1 on
* purpose and is judged by the lines it printed.
v1 a 0 1
r1 a 0 1k
.control
op
set print_name = gain
let print_values = vector(6)
let print_values[0] = 1e-6
let print_values[1] = 2.5e-6
let print_values[2] = -3e-6
let print_values[3] = 4e-15
let print_values[4] = 5
let print_values[5] = 6.25
let print_columns = 3
let print_first = 0
source $ROOT/meas/model_print.ctl
print print_lines
quit 1
.endc
.end
