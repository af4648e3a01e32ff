// Single-tone compression and two-tone intercept of the caustab model in each range.
`timescale 1ns / 1fs

module linearity_run;

  `include "caustab_dut.svh"
  `include "tones.svh"

  localparam real PORT_OHM = 50.0;
  localparam real FIRST_DBM = -40.0;
  localparam int STEPS = 160;                    // 0.25 dB steps up to 0 dBm
  localparam real STEP_DB = 0.25;
  localparam real TWO_TONE_DBM = -40.0;          // a tone

  // Amplitude at the port from a matched source of this available power.
  function automatic real port_v(input real level_dbm);
    return $sqrt(2.0 * PORT_OHM * 1e-3 * $pow(10.0, level_dbm / 10.0));
  endfunction

  // The model holds no state at the tone's frequency, so 20 periods a level
  // are enough.
  task automatic compression(input string range);
    real level_dbm;
    $display("small %s %.6f", range, gain_db);
    tone_hz[0] = 2.44e9;
    for (int i = 0; i <= STEPS; i++) begin
      level_dbm = FIRST_DBM + i * STEP_DB;
      drive_tones(port_v(level_dbm), 2.44e9, 0.0, 0.0, 20.0 / 2.44, 1.0 / 2.44 / 40.0);
      $display("tone %s %.2f %.6f", range, level_dbm, 20.0 * $log10(tone_amplitude(0) / port_v(level_dbm)));
    end
  endtask

  // Tones at 2.440 and 2.450 GHz, with the larger third-order product.
  task automatic intercept(input string range);
    real amplitude, product;
    amplitude = port_v(TWO_TONE_DBM);
    tone_hz[0] = 2.44e9;
    tone_hz[1] = 2.45e9;
    tone_hz[2] = 2.43e9;
    tone_hz[3] = 2.46e9;
    drive_tones(amplitude, 2.44e9, amplitude, 2.45e9, 100.0, 0.01);
    product = tone_amplitude(2) > tone_amplitude(3) ? tone_amplitude(2) : tone_amplitude(3);
    if (!(product > 0.0)) $fatal(1, "linearity_run: the %s range makes no third-order product", range);
    $display("iip3 %s %.6f", range, TWO_TONE_DBM + 10.0 * $log10(tone_amplitude(0) / product));
  endtask

  initial begin
    vin = 0.0;
    mode = 1'b1;
    #1;
    compression("hi");
    intercept("hi");

    // The gain moves to the low range over its settling time.
    mode = 1'b0;
    #1;
    wait (dut.tau_ns == 0.0);
    #1;
    compression("lo");
    intercept("lo");
    $finish;
  end

endmodule
