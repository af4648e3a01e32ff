// Model bench's run of the caustab model on the parameters of one corner.
`timescale 1ns / 1fs

module model_run;

  `include "caustab_dut.svh"
  `include "tones.svh"

  localparam real PORT_OHM = 50.0;
  localparam real SMALL_V = 1e-3;
  localparam real TWO_TONE_V = 3.1623e-3;        // -40 dBm a tone at the matched port

  // Gain of a 1 mV tone through vout, 100 periods at 2.44 GHz.
  task automatic small_tone(input string name);
    tone_hz[0] = 2.44e9;
    drive_tones(SMALL_V, 2.44e9, 0.0, 0.0, 100.0 / 2.44, 1.0 / 2.44 / 40.0);
    $display("%s = %.6f", name, 20.0 * $log10(tone_amplitude(0) / SMALL_V));
  endtask

  // Time from the edge until the gain stays within the band around the new
  // range, read every nanosecond for as long as ten settling times.
  task automatic edge_to(input logic level, input int target, input string name);
    real edge_ns, inside_ns, limit_ns, distance;
    mode = level;
    edge_ns = $realtime;
    inside_ns = -1.0;
    limit_ns = 10.0 * dut.settle_us[target] * 1e3 + 10.0;
    while ($realtime - edge_ns < limit_ns) begin
      #1;
      distance = gain_db - dut.range_gain_db(target);
      distance = distance < 0 ? -distance : distance;
      if (distance > dut.settle_band_db * 1.0001) inside_ns = -1.0;
      else if (inside_ns < 0) inside_ns = $realtime - 1.0;
    end
    if (inside_ns < 0) $fatal(1, "model_run: the gain never settled after the MODE edge to %b", level);
    $display("%s = %.6f", name, (inside_ns - edge_ns) * 1e-3);
  endtask

  initial begin
    real fundamental, product;
    vin = 0.0;
    mode = 1'b1;
    #1;

    // HIGH RANGE
    small_tone("gain_model_hi_db");
    $display("nf_model_db = %.6f", nf_db);
    $display("vcm_model_hi_v = %.6f", vcm);
    $display("iip3_model_dbm = %.6f", iip3_hi_dbm);
    tone_hz[0] = 2.44e9;
    tone_hz[1] = 2.45e9;
    tone_hz[2] = 2.43e9;
    tone_hz[3] = 2.46e9;
    drive_tones(TWO_TONE_V, 2.44e9, TWO_TONE_V, 2.45e9, 100.0, 0.01);
    fundamental = tone_amplitude(0);
    product = tone_amplitude(2) > tone_amplitude(3) ? tone_amplitude(2) : tone_amplitude(3);
    if (product <= 0.0) $fatal(1, "model_run: the law makes no third-order product");
    $display("iip3_law_dbm = %.6f",
             10.0 * $log10(TWO_TONE_V * TWO_TONE_V / (2.0 * PORT_OHM) / 1e-3) + 10.0 * $log10(fundamental / product));

    // LOW RANGE
    edge_to(1'b0, 0, "settle_model_to_lo_us");
    small_tone("gain_model_lo_db");
    $display("nf_model_lo_db = %.6f", nf_db);
    $display("vcm_model_lo_v = %.6f", vcm);
    edge_to(1'b1, 1, "settle_model_to_hi_us");
    $finish;
  end

endmodule
