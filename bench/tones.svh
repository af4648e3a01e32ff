// TONE SUMS
// Included in a module that drives the model's vin and reads its vout. Each
// window must hold whole periods of every tone, so that the sums at the
// tones and their products have no leakage.
localparam real TWO_PI = 6.283185307179586;

real tone_hz [0:3];
real tone_cos [0:3];
real tone_sin [0:3];

task automatic drive_tones(input real amplitude1, input real frequency1,
                           input real amplitude2, input real frequency2,
                           input real window_ns, input real step_ns);
  int count;
  real seconds, output_value;
  count = $rtoi(window_ns / step_ns + 0.5);
  for (int k = 0; k < 4; k++) begin
    tone_cos[k] = 0.0;
    tone_sin[k] = 0.0;
  end
  for (int i = 0; i < count; i++) begin
    seconds = i * step_ns * 1e-9;
    vin = amplitude1 * $cos(TWO_PI * frequency1 * seconds)
        + amplitude2 * $cos(TWO_PI * frequency2 * seconds);
    #(step_ns);
    output_value = vout;
    for (int k = 0; k < 4; k++) begin
      tone_cos[k] += output_value * $cos(TWO_PI * tone_hz[k] * seconds);
      tone_sin[k] -= output_value * $sin(TWO_PI * tone_hz[k] * seconds);
    end
  end
  for (int k = 0; k < 4; k++) begin
    tone_cos[k] = 2.0 * tone_cos[k] / count;
    tone_sin[k] = 2.0 * tone_sin[k] / count;
  end
  vin = 0.0;
endtask

function automatic real tone_amplitude(input int k);
  return $sqrt(tone_cos[k] * tone_cos[k] + tone_sin[k] * tone_sin[k]);
endfunction
