Model table printing: one column numbered from row 2
* expect print_lines 3 0
* expect-fail param level 2 0 -60
* expect-fail param level 3 0 -72.5
* expect-fail param level 4 0 -80.25
* The runner reads only "name = value" figures, so this case exits 1 on
* purpose and is judged by the lines it printed.
v1 a 0 1
r1 a 0 1k
.control
op
set print_name = level
let print_values = vector(3)
let print_values[0] = -60
let print_values[1] = -72.5
let print_values[2] = -80.25
let print_columns = 1
let print_first = 2
source $ROOT/meas/model_print.ctl
print print_lines
quit 1
.endc
.end
