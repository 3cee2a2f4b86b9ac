*ng_script
* Multiples 0 to 21 of bandpass_base in bandpass_signal over the whole base
* period that ends at bandpass_end, from a DFT on the transient's own tstep
* grid. The tone is the 5th multiple. The in-band spur level counts the 1st
* to the 13th except the tone and the image at the 11th; the full SFDR counts
* the 1st to the 21st except the tone.

if ( bandpass_signal eq bandpass_signal )
else
  echo "bandpass: error: no vector bandpass_signal"
  quit 1
end
if ( bandpass_base eq bandpass_base )
else
  echo "bandpass: error: no vector bandpass_base"
  quit 1
end
if ( bandpass_end eq bandpass_end )
else
  echo "bandpass: error: no vector bandpass_end"
  quit 1
end
if bandpass_base <= 0
  echo "bandpass: error: the base frequency is not positive"
  quit 1
end
let bandpass_start = bandpass_end - 1 / bandpass_base
if bandpass_start < vecmin(time)
  echo "bandpass: error: the period starts before the run"
  quit 1
end
if bandpass_end > vecmax(time) * (1 + 1e-9)
  echo "bandpass: error: the period ends after the run"
  quit 1
end

* uniform grid
set bandpass_source = $curplot
linearize bandpass_signal
set bandpass_grid = $curplot
let bandpass_base = {$bandpass_source}.bandpass_base
let bandpass_start = {$bandpass_source}.bandpass_start
let bandpass_step = time[1] - time[0]
let bandpass_points = 1 / (bandpass_base * bandpass_step)
let bandpass_count = floor(bandpass_points + 0.5)
if abs(bandpass_points - bandpass_count) > 1e-6 * bandpass_count
  echo "bandpass: error: the period is not a whole number of time steps"
  quit 1
end
if bandpass_count < 64
  echo "bandpass: error: fewer than 64 points in the period"
  quit 1
end
let bandpass_first = floor((bandpass_start - time[0]) / bandpass_step + 0.5)
let bandpass_last = bandpass_first + bandpass_count - 1
if bandpass_last > length(time) - 1
  echo "bandpass: error: the period ends after the run"
  quit 1
end
let bandpass_window = bandpass_signal[bandpass_first, bandpass_last]

* DFT, amplitudes in the signal's unit
let bandpass_phase = 2 * pi * vector(bandpass_count) / bandpass_count
let bandpass_amplitude = vector(22)
let bandpass_amplitude[0] = abs(mean(bandpass_window))
let bandpass_multiple = 1
while bandpass_multiple < 22
  let bandpass_cos = 2 * mean(bandpass_window * cos(bandpass_multiple * bandpass_phase))
  let bandpass_sin = 2 * mean(bandpass_window * sin(bandpass_multiple * bandpass_phase))
  let bandpass_amplitude[bandpass_multiple] = sqrt(bandpass_cos^2 + bandpass_sin^2)
  let bandpass_multiple = bandpass_multiple + 1
end

* The tone is judged against the swing about the mean, so a common mode
* cannot hide it. The second term catches a constant signal, whose swing is
* only rounding.
let bandpass_tone = bandpass_amplitude[5]
let bandpass_swing = vecmax(abs(bandpass_window - mean(bandpass_window)))
let bandpass_floor = 1e-3 * bandpass_swing + 1e-9 * vecmax(abs(bandpass_window))
if bandpass_tone <= bandpass_floor
  echo "bandpass: error: no tone at the 5th multiple"
  quit 1
end

* largest in-band spur; the lower multiple wins a tie
let bandpass_spur = -1
let bandpass_spur_at = 0
let bandpass_multiple = 1
while bandpass_multiple < 14
  if bandpass_multiple <> 5 and bandpass_multiple <> 11
    if bandpass_amplitude[bandpass_multiple] > bandpass_spur
      let bandpass_spur = bandpass_amplitude[bandpass_multiple]
      let bandpass_spur_at = bandpass_multiple
    end
  end
  let bandpass_multiple = bandpass_multiple + 1
end

let bandpass_largest = vecmax(bandpass_amplitude[1, 4])
if vecmax(bandpass_amplitude[6, 21]) > bandpass_largest
  let bandpass_largest = vecmax(bandpass_amplitude[6, 21])
end

let bandpass_result = vector(6)
let bandpass_result[0] = 2000 * bandpass_tone
let bandpass_result[1] = 20 * log10(bandpass_tone / (bandpass_spur + 1e-18))
let bandpass_result[2] = 20 * log10(bandpass_tone / (bandpass_largest + 1e-18))
let bandpass_result[3] = 20 * log10((bandpass_amplitude[11] + 1e-18) / bandpass_tone)
let bandpass_result[4] = 20 * log10((bandpass_amplitude[21] + 1e-18) / bandpass_tone)
let bandpass_result[5] = bandpass_spur_at
let bandpass_levels = 20 * log10((bandpass_amplitude + 1e-18) / bandpass_tone)

* results back in the transient's plot
setplot $bandpass_source
let bandpass_result = {$bandpass_grid}.bandpass_result
let bandpass_dbc = {$bandpass_grid}.bandpass_levels
destroy $bandpass_grid
let bandpass_tone_mvpp = bandpass_result[0]
let bandpass_spur_dbc = bandpass_result[1]
let bandpass_sfdr_db = bandpass_result[2]
let bandpass_image11_dbc = bandpass_result[3]
let bandpass_image21_dbc = bandpass_result[4]
let bandpass_spur_multiple = bandpass_result[5]
