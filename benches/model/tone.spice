Short tones of the transistor blocks at a held code in both modes, no calibration logic

* Gear at reltol 1e-4, because H2, H3 and H5 then move by under 0.2 dB at
* 1e-5, while with trapezoidal integration H2 still moved by 0.4 dB from
* 1e-5 to 1e-6.
.option reltol=1e-4 method=gear

.param code = {held_code_0_0}
.param tclk = 3.125n
.param run_at = {10 * tclk + 0.35n}
.param periods = 4
.param stop = {10 * tclk + periods * 16 * tclk + 5n}
.param fifth_periods = 3
.param fifth_stop = {10 * tclk + fifth_periods * 16 * tclk + 5n}
.csparam stop = {stop}
.csparam fifth_stop = {fifth_stop}
.csparam run_at = {run_at}
.csparam vccd_level = {vccd}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* reference current: 100 Mohm returned near the pin's level
vrtn irefrtn 0 0.85
iiref irefrtn irefpin 10u
rref irefrtn irefpin 100meg
vpin irefpin iref 0

* reference level as in the whole circuit
vvref vrefsrc 0 {vdd - 0.2013}
rvref vrefsrc vref 1k

* clock through 50 ohm
vclk clksrc 0 pulse(0 {vccd} 0 100p 100p 1.4625n 3.125n)
rclk clksrc clk 50

* Code with the half-LSB leg on, bias on from the start, comparator idle.
* The buffers are clkbuf_2, the kit buffer among the model's cells.
vb5 b5 0 {vccd * (floor(code / 32) - 2 * floor(code / 64))}
vb4 b4 0 {vccd * (floor(code / 16) - 2 * floor(code / 32))}
vb3 b3 0 {vccd * (floor(code / 8) - 2 * floor(code / 16))}
vb2 b2 0 {vccd * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1 0 {vccd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0 0 {vccd * (code - 2 * floor(code / 2))}
xo5 b5 0 0 vccd vccd trim5 sky130_fd_sc_hd__clkbuf_2
xo4 b4 0 0 vccd vccd trim4 sky130_fd_sc_hd__clkbuf_2
xo3 b3 0 0 vccd vccd trim3 sky130_fd_sc_hd__clkbuf_2
xo2 b2 0 0 vccd vccd trim2 sky130_fd_sc_hd__clkbuf_2
xo1 b1 0 0 vccd vccd trim1 sky130_fd_sc_hd__clkbuf_2
xo0 b0 0 0 vccd vccd trim0 sky130_fd_sc_hd__clkbuf_2
xoh vccd 0 0 vccd vccd half sky130_fd_sc_hd__clkbuf_2
xoo vccd 0 0 vccd vccd bias_on sky130_fd_sc_hd__clkbuf_2
xos 0 0 0 vccd vccd sample sky130_fd_sc_hd__clkbuf_2
xot 0 0 0 vccd vccd strobe sky130_fd_sc_hd__clkbuf_2

* The operating point starts the bias settled, so run is released after
* ten clocks, in a high phase of the clock as the logic releases it.
vrun runsrc 0 pwl(0 0 {run_at} 0 {run_at + 100p} {vccd})
xor runsrc 0 0 vccd vccd run sky130_fd_sc_hd__clkbuf_2

* fifth stays low for the fundamental tone, and the fifth-mode tone sets it
* to rise with run, as the logic gives it
vfifth fifthsrc 0 pwl(0 0 {run_at} 0 {run_at + 100p} 0)
xof fifthsrc 0 0 vccd vccd fifth sky130_fd_sc_hd__clkbuf_2

xdrive clk run fifth p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vccd 0 fumsine_drive
xbias vdda 0 iref ix vcn vcp trim5 trim4 trim3 trim2 trim1 trim0 half bias_on fumsine_bias
xarray vdda 0 ix vcn vcp outp outn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fumsine_array
xloads vdda outp outn 0 fumsine_loads
xcomp vdda 0 outn vref sample strobe cmp fumsine_comp

* wire load estimates of fumsine_top
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
cw_p3 p3 0 10f
cw_p4 p4 0 10f
cw_p5 p5 0 10f
cw_p6 p6 0 10f
cw_p7 p7 0 10f
cw_n0 n0 0 10f
cw_n1 n1 0 10f
cw_n2 n2 0 10f
cw_n3 n3 0 10f
cw_n4 n4 0 10f
cw_n5 n5 0 10f
cw_n6 n6 0 10f
cw_n7 n7 0 10f
cw_outp outp 0 100f
cw_outn outn 0 100f
cw_ix ix 0 20f
cw_vcn vcn 0 20f
cw_vcp vcp 0 20f
cw_trim5 trim5 0 10f
cw_trim4 trim4 0 10f
cw_trim3 trim3 0 10f
cw_trim2 trim2 0 10f
cw_trim1 trim1 0 10f
cw_trim0 trim0 0 10f
cw_half half 0 10f
cw_bias_on bias_on 0 10f
cw_run run 0 10f
cw_fifth fifth 0 10f
cw_sample sample 0 10f
cw_strobe strobe 0 10f
cw_cmp cmp 0 10f

* 1 pF a side
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) i(vpin)

* tstep is 1/64 of a clock, so the period is a whole number of steps
tran 48.828125p $&stop 0 200p
let iref_ua = i(vpin)[0] * 1e6
print iref_ua

let vdiff = v(outp) - v(outn)
let fund = 20e6
let spectrum_signal = vdiff
let spectrum_fund = fund
let spectrum_end = stop - 1 / fund
source $ROOT/meas/spectrum.ctl
let previous_fund_mvpp = spectrum_fund_mvpp
let previous_sfdr_db = spectrum_sfdr_db
let spectrum_end = stop
source $ROOT/meas/spectrum.ctl
print previous_fund_mvpp previous_sfdr_db spectrum_fund_mvpp spectrum_sfdr_db

* the last period is analysed only if its fundamental has settled
let drift = abs(spectrum_fund_mvpp - previous_fund_mvpp) / spectrum_fund_mvpp
if drift > 1e-3
  echo "tone: error: the fundamental moved by $&drift from the period before"
  quit 1
end

set print_name = tone_sfdr_db
let print_values = spectrum_sfdr_db
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
set print_name = tone_fund_vpp
let print_values = spectrum_fund_mvpp / 1000
source $ROOT/meas/model_print.ctl
set print_name = tone_harmonic_dbc
let print_values = spectrum_dbc[2, 17]
let print_first = 2
source $ROOT/meas/model_print.ctl

* analysed period on the DFT's grid
set tone_plot = $curplot
linearize vdiff
set wave_plot = $curplot
let step = time[1] - time[0]
let first = floor(({$tone_plot}.stop - 1 / {$tone_plot}.fund - time[0]) / step + 0.5)
let last = first + floor(1 / ({$tone_plot}.fund * step) + 0.5) - 1
let wave_time = time[first, last]
let wave = vdiff[first, last]
setscale wave_time
wrdata tone_wave.txt wave
setplot $tone_plot
destroy $wave_plot

* fifth-harmonic mode
let fifth_rise = run_at + 100p
alter @vfifth[pwl] = [ 0 0 $&run_at 0 $&fifth_rise $&vccd_level ]
tran 48.828125p $&fifth_stop 0 200p
let vdiff = v(outp) - v(outn)
let fund = 20e6
let bandpass_signal = vdiff
let bandpass_base = fund
let bandpass_end = fifth_stop - 1 / fund
source $ROOT/meas/bandpass.ctl
let previous_tone_mvpp = bandpass_tone_mvpp
let previous_spur_dbc = bandpass_spur_dbc
let bandpass_end = fifth_stop
source $ROOT/meas/bandpass.ctl
print previous_tone_mvpp previous_spur_dbc bandpass_tone_mvpp bandpass_spur_dbc bandpass_sfdr_db

let drift = abs(bandpass_tone_mvpp - previous_tone_mvpp) / bandpass_tone_mvpp
if drift > 1e-3
  echo "tone: error: the fifth-mode tone moved by $&drift from the period before"
  quit 1
end

set print_name = tone_bandpass_spur_dbc
let print_values = bandpass_spur_dbc
let print_columns = 1
let print_first = 0
source $ROOT/meas/model_print.ctl
set print_name = tone_bandpass_vpp
let print_values = bandpass_tone_mvpp / 1000
source $ROOT/meas/model_print.ctl
set print_name = tone_bandpass_dbc
let print_values = bandpass_dbc[1, 21]
let print_first = 1
source $ROOT/meas/model_print.ctl
.endc

.end
