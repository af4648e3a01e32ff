// Real-number model of the caustab LNA at 2.44 GHz, with every figure taken from the model bench.
`timescale 1ns / 1fs

module caustab #(
    parameter real UPDATE_NS = 1.0     // output step while the gain settles after a MODE edge
) (
    input  real  vin,                  // differential voltage at the matched input port
    input  logic mode,                 // 1 or open: high range, 0: low range
    output real  vout,                 // differential output voltage
    output real  vcm,                  // output common-mode level
    output real  gain_db,              // small-signal gain at this moment
    output real  nf_db,
    output real  iip3_hi_dbm
);

  localparam int LOW = 0;
  localparam int HIGH = 1;
  localparam int KEYS = 20;
  localparam real PORT_OHM = 50.0;

  // PARAMETER NAMES
  // The order is that of the assignments in load.
  string NAMES [0:KEYS-1] = '{
      "gd_hi_s", "gd_lo_s", "zl_hi_ohm", "zl_lo_ohm", "nf_hi_db", "nf_lo_db",
      "iip3_hi_dbm", "law_c3_hi", "law_c5_hi", "law_c7_hi", "law_limit_hi_v",
      "law_c3_lo", "law_c5_lo", "law_c7_lo", "law_limit_lo_v", "vcm_hi_v",
      "vcm_lo_v", "settle_to_hi_us", "settle_to_lo_us", "settle_band_db"};
  localparam bit [KEYS-1:0] POSITIVE = 20'h9c40f;
  localparam bit [KEYS-1:0] NON_NEGATIVE = 20'h60030;

  // PARAMETERS, INDEXED BY RANGE
  real gd_s [0:1];                     // one half's drain current over the port voltage
  real zl_ohm [0:1];                   // differential load at OUT
  real nf_range_db [0:1];
  real law_c3 [0:1];                   // 1/V^2
  real law_c5 [0:1];                   // 1/V^4
  real law_c7 [0:1];                   // 1/V^6
  real law_limit_v [0:1];              // largest port amplitude of the fitted law
  real vcm_range_v [0:1];
  real settle_us [0:1];                // settling into this range after an edge
  real settle_band_db;
  real iip3_high_dbm;

  // STATE
  int  range;
  bit  ready;
  real edge_ns;
  real tau_ns;
  real start_db, start_vcm;
  event mode_edge;

  // PARAMETER FILE
  function automatic bit is_number(input string text);
    int i, digits, exponent_digits;
    byte c;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (text.len() == 0) return 0;
    c = text[0];
    if (c == "+" || c == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic load(input string path);
    int fd, fields, line_number;
    string line, key, equals, text, extra;
    real value;
    bit [KEYS-1:0] seen;
    int index;
    bit positive, non_negative;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "caustab: cannot open parameter file %s", path);
    seen = '0;
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      key = "";
      equals = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s %s", key, equals, text, extra);
      if (fields <= 0 || key[0] == "#") continue;
      if (fields != 3 || equals != "=")
        $fatal(1, "caustab: %s:%0d is not a line 'name = number'", path, line_number);
      if (!is_number(text))
        $fatal(1, "caustab: %s:%0d: %s is not a number: %s", path, line_number, key, text);
      void'($sscanf(text, "%f", value));
      index = -1;
      for (int i = 0; i < KEYS; i++)
        if (key == NAMES[i]) index = i;
      if (index < 0) $fatal(1, "caustab: %s:%0d: unknown name %s", path, line_number, key);
      case (index)
        0:  gd_s[HIGH] = value;
        1:  gd_s[LOW] = value;
        2:  zl_ohm[HIGH] = value;
        3:  zl_ohm[LOW] = value;
        4:  nf_range_db[HIGH] = value;
        5:  nf_range_db[LOW] = value;
        6:  iip3_high_dbm = value;
        7:  law_c3[HIGH] = value;
        8:  law_c5[HIGH] = value;
        9:  law_c7[HIGH] = value;
        10: law_limit_v[HIGH] = value;
        11: law_c3[LOW] = value;
        12: law_c5[LOW] = value;
        13: law_c7[LOW] = value;
        14: law_limit_v[LOW] = value;
        15: vcm_range_v[HIGH] = value;
        16: vcm_range_v[LOW] = value;
        17: settle_us[HIGH] = value;
        18: settle_us[LOW] = value;
        19: settle_band_db = value;
      endcase
      positive = POSITIVE[index];
      non_negative = NON_NEGATIVE[index];
      if (seen[index]) $fatal(1, "caustab: %s:%0d: %s is given twice", path, line_number, key);
      if (positive && !(value > 0.0))
        $fatal(1, "caustab: %s:%0d: %s must be positive, got %s", path, line_number, key, text);
      if (non_negative && value < 0.0)
        $fatal(1, "caustab: %s:%0d: %s must not be negative, got %s", path, line_number, key, text);
      seen[index] = 1;
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "caustab: %s lacks %s", path, missing(seen));
  endtask

  function automatic string missing(input bit [KEYS-1:0] seen);
    string list;
    list = "";
    for (int i = 0; i < KEYS; i++)
      if (!seen[i]) list = {list, list.len() ? ", " : "", NAMES[i]};
    return list;
  endfunction

  // EQUATIONS
  // Av = Gd |Z_L| with Gd one half's drain current over the differential
  // port voltage, so no factor of two appears here.
  function automatic real range_gain_db(input int r);
    return 20.0 * $log10(gd_s[r] * zl_ohm[r]);
  endfunction

  // Odd law fitted to single-tone runs. It is held at its limit beyond the
  // largest fitted amplitude, where the polynomial has no support.
  function automatic real law(input int r, input real x);
    real held, square;
    held = x > law_limit_v[r] ? law_limit_v[r] : (x < -law_limit_v[r] ? -law_limit_v[r] : x);
    square = held * held;
    return held * (1.0 + square * (law_c3[r] + square * (law_c5[r] + square * law_c7[r])));
  endfunction

  // Input IIP3 of the law's own third-order term, in dBm at the 50 ohm port.
  function automatic real law_iip3_dbm(input int r);
    return 10.0 * $log10(4.0 / (3.0 * (law_c3[r] < 0 ? -law_c3[r] : law_c3[r])) / (2.0 * PORT_OHM) / 1e-3);
  endfunction

  // Share of the last step still to settle, 1 at the edge.
  function automatic real unsettled(input real now_ns);
    if (tau_ns <= 0.0) return 0.0;
    return $exp(-(now_ns - edge_ns) / tau_ns);
  endfunction

  task automatic refresh;
    real share;
    share = unsettled($realtime);
    gain_db = range_gain_db(range) + (start_db - range_gain_db(range)) * share;
    vcm = vcm_range_v[range] + (start_vcm - vcm_range_v[range]) * share;
    vout = $pow(10.0, gain_db / 20.0) * law(range, vin);
    nf_db = nf_range_db[range];
  endtask

  // MODE EDGES
  // The gain moves exponentially in dB from where it stands to the new
  // range, reaching the band around it after that range's settling time.
  task automatic change_range(input int target);
    real step_db;
    start_db = gain_db;
    start_vcm = vcm;
    edge_ns = $realtime;
    range = target;
    step_db = range_gain_db(target) - start_db;
    step_db = step_db < 0 ? -step_db : step_db;
    if (settle_us[target] > 0.0 && step_db > settle_band_db)
      tau_ns = settle_us[target] * 1e3 / $ln(step_db / settle_band_db);
    else
      tau_ns = 0.0;
    refresh();
    -> mode_edge;
  endtask

  function automatic int decode(input logic level);
    return level === 1'b0 ? LOW : HIGH;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("caustab_parameters=%s", path))
      $fatal(1, "caustab: no parameter file, give +caustab_parameters=FILE");
    load(path);
    iip3_hi_dbm = iip3_high_dbm;
    range = decode(mode);
    tau_ns = 0.0;
    edge_ns = 0.0;
    start_db = range_gain_db(range);
    start_vcm = vcm_range_v[range];
    refresh();
    ready = 1;
    forever begin
      @(mode);
      if (mode === 1'bx)
        $warning("caustab: MODE is unknown, the range is kept");
      else if (decode(mode) != range)
        change_range(decode(mode));
    end
  end

  always @(vin) if (ready) refresh();

  // The outputs step every UPDATE_NS while settling, then land on the range.
  always @(mode_edge) begin
    while (unsettled($realtime) > 1e-6) begin
      #(UPDATE_NS);
      refresh();
    end
    tau_ns = 0.0;
    refresh();
  end

endmodule
