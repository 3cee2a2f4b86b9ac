Calibration need: trim code that gives the 201.3 mV drop, iref at both ends of its window

.param code=0 halfon=0 iref_value=10u

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference current, its 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin {iref_value}
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* code bits, through the logic's output buffers
vb5 b5 0 {vccd*(floor(code/32)-2*floor(code/64))}
vb4 b4 0 {vccd*(floor(code/16)-2*floor(code/32))}
vb3 b3 0 {vccd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vccd*(code-2*floor(code/2))}
xo5 b5 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xo4 b4 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xo3 b3 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xo2 b2 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xo1 b1 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xo0 b0 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
vbh bh 0 {vccd*halfon}
xoh bh 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
xoo vccd 0 0 vccd vccd bias_on sky130_fd_sc_hd__buf_2

* counter in reset: every tap to outn
xbias vdda 0 iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
xarray vdda 0 ix vcn vcp outp outn 0 0 0 0 0 0 0 0 vccd vccd vccd vccd vccd vccd vccd vccd fumsine_array
xloads vdda outp outn 0 fumsine_loads
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
setplot new
set results = $curplot
let need_target = 0.2013
compose iref_values values 9.5u 10.5u
let code_found = vector(2)
let drop_bottom = vector(2)
let drop_top = vector(2)
let pin_found = vector(2)
let held_found = vector(2)
let error_found = vector(2)

* Codes 0 and 63 first. A target between their drops is then bracketed
* by bisection, and one outside takes the next code in from that end for
* the end step.
let side = 0
while side < 2
  let iref_now = iref_values[side]
  alterparam iref_value = $&iref_now
  alterparam halfon = 0
  let tried = vector(64) * 0
  let drop_at = vector(64) * 0
  let low = 0
  let high = 63
  let probe = 0
  while probe >= 0
    alterparam code = $&probe
    reset
    op
    set point = $curplot
    let value = v(vdda) - v(outn)
    let pin_current = i(vpin)
    if ( value eq value )
    else
      echo "need: error: no operating point at code $&probe"
      quit 1
    end
    setplot $results
    let drop_at[probe] = {$point}.value
    let pin_found[side] = {$point}.pin_current
    destroy $point
    let tried[probe] = 1
    if drop_at[probe] <= 0
      echo "need: error: no drop at code $&probe"
      quit 1
    end

    let next = -1
    if probe eq 0
      let next = 63
    else
      if ( need_target gt drop_at[0] & need_target le drop_at[63] )
        if probe lt 63
          if drop_at[probe] lt need_target
            let low = probe
          else
            let high = probe
          end
        end
        if high - low > 1
          let next = floor((low + high) / 2)
        end
      else
        if probe eq 63
          if need_target le drop_at[0]
            let next = 1
          else
            let next = 62
          end
        end
      end
    end
    let probe = next
  end

  * codes tried, in ascending order
  let count = floor(mean(tried) * 64 + 0.5)
  let need_trim = vector(count)
  let need_drop = vector(count)
  let index = 0
  let slot = 0
  while slot < 64
    if tried[slot] > 0
      let need_trim[index] = slot
      let need_drop[index] = drop_at[slot]
      let index = index + 1
    end
    let slot = slot + 1
  end
  source $ROOT/meas/need.ctl

  * held code with the half-LSB leg, as the search leaves it
  alterparam code = $&need_held
  alterparam halfon = 1
  reset
  op
  set point = $curplot
  let value = v(vdda) - v(outn)
  setplot $results
  let need_held_drop = {$point}.value
  destroy $point
  if ( need_held_drop eq need_held_drop )
  else
    echo "need: error: no operating point at the held code"
    quit 1
  end
  source $ROOT/meas/need_error.ctl

  let code_found[side] = need_code
  let held_found[side] = need_held
  let error_found[side] = need_error_pct
  let drop_bottom[side] = drop_at[0]
  let drop_top[side] = drop_at[63]
  let side = side + 1
end

let code_iref_low = code_found[0]
let code_iref_high = code_found[1]
let drop_iref_low_code0_mv = drop_bottom[0] * 1000
let drop_iref_low_code63_mv = drop_top[0] * 1000
let drop_iref_high_code0_mv = drop_bottom[1] * 1000
let drop_iref_high_code63_mv = drop_top[1] * 1000
let held_iref_low = held_found[0]
let held_iref_high = held_found[1]
let error_iref_low_pct = error_found[0]
let error_iref_high_pct = error_found[1]
let iref_low_ua = pin_found[0] * 1e6
let iref_high_ua = pin_found[1] * 1e6
print code_iref_low code_iref_high
print held_iref_low held_iref_high error_iref_low_pct error_iref_high_pct
print iref_low_ua iref_high_ua
print drop_iref_low_code0_mv drop_iref_low_code63_mv drop_iref_high_code0_mv drop_iref_high_code63_mv
.endc

.end
