Model tone: the model's differential output through the tone's spectrum measurement

* model_wave.txt holds one period of outp - outn on the model's 25 ps grid
.csparam tone_frequency = 20e6
awave %v([wave]) model_wave
.model model_wave filesource (file="model_wave.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rwave wave 0 1k

.control
set num_threads=1
let tone_period = 1 / tone_frequency
tran 25p $&tone_period 0 25p

let spectrum_signal = v(wave)
let spectrum_fund = tone_frequency
let spectrum_end = tone_period
source $ROOT/meas/spectrum.ctl

let fund_mvpp = spectrum_fund_mvpp
let sfdr_db = spectrum_sfdr_db
print fund_mvpp sfdr_db
let harmonic = 2
while harmonic < 18
  let level = spectrum_dbc[harmonic]
  echo "harmonic_dbc $&harmonic $&level"
  let harmonic = harmonic + 1
end
.endc

.end
