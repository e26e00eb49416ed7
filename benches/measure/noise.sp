* Output current noise: the .noise output at OUT divided by |Rs || 20 pF| at 10 kHz
* needs, in the noise plot, onoise_spectrum and frequency from a sweep that starts at 10 kHz,
* rs_ohm and bias_error_pct

* sensor impedance
let zs = rs_ohm / sqrt(1 + (2 * pi * 10e3 * rs_ohm * 20e-12)^2)

* current noise
let in_pa = onoise_spectrum[0] / zs * 1e12
let at_10k = abs(frequency[0] / 10e3 - 1) lt 1e-3
let noise_ok = (in_pa gt 0) * (in_pa lt 1e300) * at_10k

* A NaN bias error compares false both ways, so only a number of at most 1 lets in_pa through.
if bias_error_pct le 1
  if noise_ok
    print in_pa
  else
    echo "error: the noise output at 10 kHz is missing or not a positive number, so no in_pa is given"
  end
else
  echo "error: the bench ran more than 1% away from 1.0 V/rsens, so no in_pa is given"
end
