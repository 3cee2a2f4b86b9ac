*ng_script
* Harmonics 1 to 17 of spectrum_signal over the whole period that ends at
* spectrum_end, from a DFT on the transient's own tstep grid. The period
* must be a whole number of tsteps. SFDR counts harmonics 2 to 13; the
* images at 15 and 17 are reported apart.

if ( spectrum_signal eq spectrum_signal )
else
  echo "spectrum: error: no vector spectrum_signal"
  quit 1
end
if ( spectrum_fund eq spectrum_fund )
else
  echo "spectrum: error: no vector spectrum_fund"
  quit 1
end
if ( spectrum_end eq spectrum_end )
else
  echo "spectrum: error: no vector spectrum_end"
  quit 1
end
if spectrum_fund <= 0
  echo "spectrum: error: the fundamental is not positive"
  quit 1
end
let spectrum_start = spectrum_end - 1 / spectrum_fund
if spectrum_start < vecmin(time)
  echo "spectrum: error: the period starts before the run"
  quit 1
end
if spectrum_end > vecmax(time) * (1 + 1e-9)
  echo "spectrum: error: the period ends after the run"
  quit 1
end

* uniform grid
set spectrum_source = $curplot
linearize spectrum_signal
set spectrum_grid = $curplot
let spectrum_fund = {$spectrum_source}.spectrum_fund
let spectrum_start = {$spectrum_source}.spectrum_start
let spectrum_step = time[1] - time[0]
let spectrum_points = 1 / (spectrum_fund * spectrum_step)
let spectrum_count = floor(spectrum_points + 0.5)
if abs(spectrum_points - spectrum_count) > 1e-6 * spectrum_count
  echo "spectrum: error: the period is not a whole number of time steps"
  quit 1
end
if spectrum_count < 64
  echo "spectrum: error: fewer than 64 points in the period"
  quit 1
end
let spectrum_first = floor((spectrum_start - time[0]) / spectrum_step + 0.5)
let spectrum_last = spectrum_first + spectrum_count - 1
let spectrum_length = length(time)
if spectrum_last > spectrum_length - 1
  echo "spectrum: error: the period ends after the run"
  quit 1
end
let spectrum_window = spectrum_signal[spectrum_first, spectrum_last]

* DFT, amplitudes in the signal's unit
let spectrum_phase = 2 * pi * vector(spectrum_count) / spectrum_count
let spectrum_amplitude = vector(18)
let harmonic = 1
while harmonic < 18
  let spectrum_cos = 2 * mean(spectrum_window * cos(harmonic * spectrum_phase))
  let spectrum_sin = 2 * mean(spectrum_window * sin(harmonic * spectrum_phase))
  let spectrum_amplitude[harmonic] = sqrt(spectrum_cos^2 + spectrum_sin^2)
  let harmonic = harmonic + 1
end

let spectrum_fundamental = spectrum_amplitude[1]
if spectrum_fundamental <= 1e-6 * vecmax(abs(spectrum_window))
  echo "spectrum: error: no fundamental"
  quit 1
end
let spectrum_spur = vecmax(spectrum_amplitude[2, 13])
let spectrum_result = vector(6)
let spectrum_result[0] = 2000 * spectrum_fundamental
let spectrum_result[1] = 20 * log10(spectrum_fundamental / (spectrum_spur + 1e-18))
let spectrum_result[2] = 20 * log10((spectrum_amplitude[2] + 1e-18) / spectrum_fundamental)
let spectrum_result[3] = 20 * log10((spectrum_amplitude[3] + 1e-18) / spectrum_fundamental)
let spectrum_result[4] = 20 * log10((spectrum_amplitude[15] + 1e-18) / spectrum_fundamental)
let spectrum_result[5] = 20 * log10((spectrum_amplitude[17] + 1e-18) / spectrum_fundamental)

let spectrum_levels = 20 * log10((spectrum_amplitude + 1e-18) / spectrum_fundamental)

* results back in the transient's plot
setplot $spectrum_source
let spectrum_result = {$spectrum_grid}.spectrum_result
let spectrum_dbc = {$spectrum_grid}.spectrum_levels
destroy $spectrum_grid
let spectrum_fund_mvpp = spectrum_result[0]
let spectrum_sfdr_db = spectrum_result[1]
let spectrum_h2_dbc = spectrum_result[2]
let spectrum_h3_dbc = spectrum_result[3]
let spectrum_h15_dbc = spectrum_result[4]
let spectrum_h17_dbc = spectrum_result[5]
