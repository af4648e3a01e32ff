// Known-answer testbench of the caustab model, run on tests/cases/model.param.
`timescale 1ns / 1fs

module model_tb;

  int checks;

  `include "caustab_dut.svh"
  `include "tones.svh"

  // KNOWN ANSWERS
  // The values of tests/cases/model.param, typed in again here.
  localparam real HIGH_DB = 19.0849;             // 0.1 S into 90 ohm
  localparam real LOW_DB = 9.5424;               // 0.05 S into 60 ohm
  localparam real HIGH_C3 = 20.0;
  localparam real LOW_C3 = -20.0;
  localparam real TO_LOW_US = 2.0;
  localparam real TO_HIGH_US = 1.0;
  localparam real BAND_DB = 0.1;
  localparam real TONE_V = 0.02;

  task automatic check(input bit good, input string what);
    if (!good) $fatal(1, "model_tb: %s", what);
    checks++;
  endtask

  function automatic real decibels(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // Gain of a 1 mV tone through vout, 100 periods at 2.44 GHz.
  task automatic tone_gain(output real measured_db);
    tone_hz[0] = 2.44e9;
    drive_tones(1e-3, 2.44e9, 0.0, 0.0, 100.0 / 2.44, 1.0 / 2.44 / 40.0);
    measured_db = decibels(tone_amplitude(0) / 1e-3);
  endtask

  // Third-order product of two tones at 2.44 and 2.45 GHz, against the
  // law's formula a (3/4) c3 A^3, and its sign against c3's.
  task automatic intermodulation(input real c3, input real range_db);
    real expected, lower_db, upper_db;
    tone_hz[0] = 2.44e9;
    tone_hz[1] = 2.45e9;
    tone_hz[2] = 2.43e9;
    tone_hz[3] = 2.46e9;
    drive_tones(TONE_V, 2.44e9, TONE_V, 2.45e9, 100.0, 0.01);
    expected = $pow(10.0, range_db / 20.0) * 0.75 * (c3 < 0 ? -c3 : c3) * TONE_V * TONE_V * TONE_V;
    lower_db = decibels(tone_amplitude(2) / expected);
    upper_db = decibels(tone_amplitude(3) / expected);
    $display("model_tb: c3 %g, third-order products %.3f and %.3f dB from the formula", c3, lower_db, upper_db);
    check(distance(lower_db, 0.0) <= 0.5 && distance(upper_db, 0.0) <= 0.5,
          $sformatf("third-order product for c3 = %g is %.2f dB from the formula", c3, lower_db));
    check((tone_cos[2] > 0) == (c3 > 0) && (tone_cos[3] > 0) == (c3 > 0),
          $sformatf("third-order product for c3 = %g has the wrong sign", c3));
    // Each fundamental gains (9/4) c3 A^2 from the two tones together.
    check(distance(decibels(tone_amplitude(0) / TONE_V),
                   range_db + decibels(1.0 + 2.25 * c3 * TONE_V * TONE_V)) < 0.01,
          "two-tone fundamental is not the formula's");
  endtask

  // Gain a given time after an edge, sampled just after the model's update.
  task automatic gain_after(input real edge_ns, input real after_us, output real value_db);
    #(edge_ns + after_us * 1e3 - $realtime + 0.001);
    value_db = gain_db;
  endtask

  task automatic settling(input logic level, input real settle_us, input real target_db);
    real edge_ns, early_db, on_time_db, late_db, final_db;
    mode = level;
    edge_ns = $realtime;
    gain_after(edge_ns, 0.8 * settle_us, early_db);
    gain_after(edge_ns, settle_us, on_time_db);
    gain_after(edge_ns, 1.2 * settle_us, late_db);
    gain_after(edge_ns, 10.0 * settle_us, final_db);
    $display("model_tb: MODE %b, gain %.4f dB after %.2f us, %.4f dB at the end", level, on_time_db, settle_us, final_db);
    check(distance(early_db, target_db) > BAND_DB, "gain entered the band before its settling time");
    check(distance(on_time_db, target_db) <= BAND_DB * 1.01 && distance(on_time_db, target_db) >= BAND_DB * 0.95,
          $sformatf("gain is %.4f dB from its range at the settling time", on_time_db - target_db));
    check(distance(late_db, target_db) < BAND_DB, "gain is outside the band after its settling time");
    check(distance(final_db, target_db) < 1e-4, "gain did not reach the new range");
  endtask

  initial begin
    real measured_db;
    checks = 0;
    vin = 0.0;
    mode = 1'b1;
    #1;

    // GAIN PER RANGE
    check(distance(gain_db, HIGH_DB) < 0.005, $sformatf("high-range gain %.4f dB, expected %.4f", gain_db, HIGH_DB));
    tone_gain(measured_db);
    check(distance(measured_db, HIGH_DB) < 0.01, $sformatf("high-range tone gain %.4f dB, expected %.4f", measured_db, HIGH_DB));
    check(distance(vcm, 1.17) < 1e-9, "high-range output level");
    check(distance(nf_db, 2.5) < 1e-9 && distance(iip3_hi_dbm, -3.3) < 1e-9, "high-range noise figure or IIP3");
    intermodulation(HIGH_C3, HIGH_DB);

    // MODE EDGES
    settling(1'b0, TO_LOW_US, LOW_DB);
    tone_gain(measured_db);
    check(distance(measured_db, LOW_DB) < 0.01, $sformatf("low-range tone gain %.4f dB, expected %.4f", measured_db, LOW_DB));
    check(distance(vcm, 1.19) < 1e-6, "low-range output level");
    check(distance(nf_db, 3.1) < 1e-9, "low-range noise figure");
    intermodulation(LOW_C3, LOW_DB);
    settling(1'b1, TO_HIGH_US, HIGH_DB);

    // OPEN MODE PIN
    mode = 1'bz;
    #1;
    check(distance(gain_db, HIGH_DB) < 1e-3, "an open MODE pin does not select the high range");

    $display("model_tb: %0d checks passed", checks);
    $finish;
  end

endmodule
