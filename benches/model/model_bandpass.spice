Model fifth-mode tone: the model's differential output through the bandpass measurement

* model_fifth_wave.txt holds one period of fclk/16 of outp - outn on the
* model's 25 ps grid
.csparam base_frequency = 20e6
awave %v([wave]) model_wave
.model model_wave filesource (file="model_fifth_wave.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rwave wave 0 1k

.control
set num_threads=1
let base_period = 1 / base_frequency
tran 25p $&base_period 0 25p

let bandpass_signal = v(wave)
let bandpass_base = base_frequency
let bandpass_end = base_period
source $ROOT/meas/bandpass.ctl

let tone_mvpp = bandpass_tone_mvpp
let spur_dbc = bandpass_spur_dbc
let sfdr_db = bandpass_sfdr_db
print tone_mvpp spur_dbc sfdr_db
let multiple = 1
while multiple < 22
  let level = bandpass_dbc[multiple]
  echo "multiple_dbc $&multiple $&level"
  let multiple = multiple + 1
end
.endc

.end
