// fr_cal_tb: calibration search around the model

`timescale 1ns/1ps

module fr_cal_tb;

  localparam realtime PERIOD = 7812.5ns;
  localparam int SETTLE_CYCLES = 64;
  localparam int SAMPLES = 4096;
  localparam int STEP_CYCLES = SETTLE_CYCLES + SAMPLES;
  localparam int HALF_STEP = 630;
  localparam int ENABLE_LATENCY_MAX = 3;
  localparam int HOLD_CHECK_CYCLES = STEP_CYCLES + 100;
  localparam int RESET_CYCLES = 8;
  localparam longint ABOVE_FIRST = 64'd8388607;
  localparam real TIE_MARGIN_MV = 0.002;

  // Apply a DC input, which CAL must keep out of the search
  localparam real VIN_DURING_CAL = 0.1;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cal;
  logic [6:0] trim;
  logic       done;
  logic       model_qh, model_ql;
  logic       pattern_qh = 1'b0, pattern_ql = 1'b0;
  logic       qh, ql;
  bit         use_pattern = 1'b0;
  real        vin = VIN_DURING_CAL;

  // Case from the plusargs
  string  case_name = "unnamed";
  string  mode = "model";
  string  pattern = "none";
  real    offset_mv = 0.0;
  real    step_mv = 0.24;
  int     expect_code = -1;
  int     pattern_value = 0;
  int     pattern_index = 0;
  int     restart_at = -1;
  int     zero_sum_bit = -1;
  int     listed_miss = 0;
  string  sums_text = "";
  int     step_sums[7];

  // Sequence monitor
  int     errors = 0;
  bit     enabled = 1'b0;
  bit     in_search = 1'b0;
  bit     finished = 1'b0;
  int     cycles_since_enable = 0;
  int     step_index = 0;
  int     since_step = 0;
  longint reference_sum = 0;
  longint reference_below = 0;
  longint reference_above = 0;
  int     done_rises = 0;
  logic [6:0] trim_before;
  logic       done_before;

  fr_cal dut (.clk, .en, .qh, .ql, .cal, .trim, .done);
  fr_model model (.clk, .en, .cal, .trim, .vin, .qh(model_qh), .ql(model_ql));

  assign qh = use_pattern ? pattern_qh : model_qh;
  assign ql = use_pattern ? pattern_ql : model_ql;

  always #(PERIOD / 2) clk = ~clk;

  function automatic int weight(int index);
    return (index < SAMPLES / 2) ? index + 1 : SAMPLES - index;
  endfunction

  function automatic int nearest_code(real offset, real step);
    int code;
    code = 64 - $rtoi(offset / step + ((offset >= 0.0) ? 0.5 : -0.5));
    if (code < 0) code = 0;
    if (code > 127) code = 127;
    return code;
  endfunction

  task automatic fail(string what);
    errors++;
    $display("  error %s: %s (cycle %0d after enable)", case_name, what, cycles_since_enable);
  endtask

  task automatic check_reset_state(string when);
    if (cal !== 1'b0 || trim !== 7'd64 || done !== 1'b0)
      fail($sformatf("%s: cal %b trim %0d done %b, not the reset state", when, cal, trim, done));
  endtask

  // Read the weighted sums of the seven steps, bit 6 first
  // Each sum s is one sample of sign s at the index that weighs |s| (0 for none).
  function automatic void read_sums(string text);
    int count, start, value;
    count = 0;
    start = 0;
    for (int k = 0; k <= text.len(); k++) begin
      if (k == text.len() || text[k] == ",") begin
        if (count >= 7 || k == start) $fatal(1, "sums: '%s' is not 7 integers", text);
        value = text.substr(start, k - 1).atoi();
        if (text.substr(start, k - 1) != $sformatf("%0d", value) || value > SAMPLES / 2 ||
            value < -SAMPLES / 2)
          $fatal(1, "sums: '%s' is not 7 integers within +-%0d", text, SAMPLES / 2);
        step_sums[count] = value;
        count++;
        start = k + 1;
      end
    end
    if (count != 7) $fatal(1, "sums: '%s' is not 7 integers", text);
  endfunction

  // Drive the pattern for the next rising edge
  // A settle sample reads +1 and every accumulated zero reads as QH and QL both high, so a
  // window that takes in a settle sample or decodes both-high as anything but 0 shows up.
  always @(negedge clk) begin
    int index, value, at;
    pattern_qh = 1'b0;
    pattern_ql = 1'b0;
    value = pattern_value;
    at = pattern_index;
    if (pattern == "sums" && step_index < 7) begin
      value = step_sums[step_index];
      at = (value < 0 ? -value : value) - 1;
    end
    if (in_search) begin
      index = since_step - SETTLE_CYCLES;
      if (index < 0) begin
        pattern_qh = 1'b1;
      end else if (index < SAMPLES) begin
        if ((pattern == "all") || (pattern != "all" && value != 0 && index == at)) begin
          pattern_qh = (value > 0);
          pattern_ql = (value < 0);
        end else begin
          pattern_qh = 1'b1;
          pattern_ql = 1'b1;
        end
      end
    end
  end

  // Follow the search at each rising edge
  always @(posedge clk) begin
    int index, y, bit_decided, code_below, code_expected;
    bit keep_reference, keep_found;
    y = int'(qh) - int'(ql);
    trim_before = trim;
    done_before = done;
    if (enabled) cycles_since_enable++;
    if (in_search) begin
      since_step++;
      index = since_step - SETTLE_CYCLES - 1;
      if (index >= 0 && index < SAMPLES) reference_sum += longint'(weight(index) * y);
    end

    #1;
    if (!enabled) begin
      check_reset_state("EN low");
    end else if (!in_search && !finished) begin
      if (cal === 1'b1) begin
        if (trim !== 7'd64) fail($sformatf("first trial %0d, not 64", trim));
        in_search = 1'b1;
        since_step = 0;
        step_index = 0;
        reference_sum = 0;
        reference_below = -longint'(HALF_STEP);
        reference_above = ABOVE_FIRST;
      end else begin
        check_reset_state("before the search");
        if (cycles_since_enable > ENABLE_LATENCY_MAX)
          fail("CAL not raised after EN");
      end
    end else if (in_search) begin
      if (done === 1'b1 || trim !== trim_before || cal !== 1'b1) begin
        bit_decided = 6 - step_index;
        if (since_step != STEP_CYCLES)
          fail($sformatf("step of bit %0d lasted %0d cycles, not %0d", bit_decided, since_step,
                         STEP_CYCLES));
        keep_reference = (reference_sum < 0);
        if (keep_reference) reference_below = reference_sum;
        else reference_above = reference_sum;
        keep_found = trim[bit_decided];
        $display("  bit %0d trial %0d weighted_sum %0d %s", bit_decided, trim_before,
                 reference_sum, keep_reference ? "keep" : "drop");
        if (bit_decided == zero_sum_bit && reference_sum != 0)
          fail($sformatf("weighted sum of bit %0d is %0d, not 0", bit_decided, reference_sum));
        if (bit_decided > 0 && keep_found !== keep_reference)
          fail($sformatf("bit %0d %s, the weighted sum %0d says %s", bit_decided,
                         keep_found ? "kept" : "dropped", reference_sum,
                         keep_reference ? "keep" : "drop"));
        if (bit_decided > 0 && (trim >> (bit_decided + 1)) !== (trim_before >> (bit_decided + 1)))
          fail($sformatf("bits above %0d changed from %0d to %0d", bit_decided, trim_before, trim));
        if (bit_decided == 0) begin
          code_below = keep_reference ? int'(trim_before) : int'(trim_before) - 1;
          code_expected = (reference_above + reference_below < 0) ? code_below + 1 : code_below;
          $display("  round: below %0d sum %0d, above sum %0d, code %0d", code_below,
                   reference_below, reference_above, code_expected);
          if (int'(trim) != code_expected)
            fail($sformatf("code %0d after the rounding, the weighted sums say %0d", trim,
                           code_expected));
          if (done !== 1'b1 || cal !== 1'b0)
            fail($sformatf("after bit 0: cal %b done %b", cal, done));
          in_search = 1'b0;
          finished = 1'b1;
        end else begin
          if (done !== 1'b0 || cal !== 1'b1)
            fail($sformatf("after bit %0d: cal %b done %b", bit_decided, cal, done));
          if (trim[bit_decided - 1] !== 1'b1 || (trim & ((7'd1 << (bit_decided - 1)) - 7'd1)) !== 7'd0)
            fail($sformatf("trial %0d is not the next bit's", trim));
          step_index++;
          since_step = 0;
          reference_sum = 0;
        end
      end
    end else begin
      if (cal !== 1'b0 || done !== 1'b1 || trim !== trim_before)
        fail($sformatf("hold broken: cal %b done %b trim %0d to %0d", cal, done, trim_before, trim));
    end
    if (done === 1'b1 && done_before !== 1'b1) done_rises++;
  end

  // Drop EN in the middle of a cycle
  task automatic restart();
    @(negedge clk);
    #(PERIOD / 8);
    $display("  EN low at cycle %0d after enable", cycles_since_enable);
    en = 1'b0;
    enabled = 1'b0;
    #1;
    check_reset_state("at once after EN fell");
    in_search = 1'b0;
    finished = 1'b0;
    done_rises = 0;
    repeat (RESET_CYCLES) @(posedge clk);
    enable();
  endtask

  task automatic enable();
    @(posedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    enabled = 1'b1;
    cycles_since_enable = 0;
  endtask

  initial begin
    real residual, residual_nearest;
    int  code, limit, nearest;
    bit  within_reach, ok;
    string verdict;

    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("pattern=%s", pattern));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("step_mv=%f", step_mv));
    void'($value$plusargs("expect_code=%d", expect_code));
    void'($value$plusargs("value=%d", pattern_value));
    void'($value$plusargs("index=%d", pattern_index));
    void'($value$plusargs("restart_at=%d", restart_at));
    void'($value$plusargs("zero_sum_bit=%d", zero_sum_bit));
    void'($value$plusargs("miss=%d", listed_miss));
    void'($value$plusargs("sums=%s", sums_text));
    if (mode != "model" && mode != "pattern") $fatal(1, "unknown mode %s", mode);
    if (mode == "pattern" && pattern != "all" && pattern != "single" && pattern != "sums")
      $fatal(1, "unknown pattern %s", pattern);
    if (pattern == "sums") read_sums(sums_text);
    use_pattern = (mode == "pattern");

    // Hold EN low, then enable
    repeat (RESET_CYCLES) @(posedge clk);
    enable();

    // Run until done, restarting once if asked
    limit = ENABLE_LATENCY_MAX + 7 * STEP_CYCLES + 10;
    if (restart_at >= 0) begin
      while (cycles_since_enable < restart_at) @(posedge clk);
      restart();
    end
    while (!finished && cycles_since_enable < limit) @(posedge clk);
    if (!finished) fail("no done");

    // Check the hold
    repeat (HOLD_CHECK_CYCLES) @(posedge clk);
    #2;
    if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));

    // Judge the code
    code = int'(trim);
    ok = 1'b1;
    // A listed miss may end on another code, never break the sequence
    if (mode == "pattern") begin
      ok = (code == expect_code);
      verdict = (ok && errors == 0) ? "pass" : (listed_miss != 0 && errors == 0) ? "listed_miss" : "fail";
      $display("case %s pattern %s value %0d index %0d sums %s code %0d expected %0d errors %0d %s",
               case_name, pattern, pattern_value, pattern_index, sums_text, code, expect_code,
               errors, verdict);
    end else begin
      // Within the reach the code must leave the residual nearest zero, but for a tie
      residual = offset_mv + (code - 64) * step_mv;
      nearest = nearest_code(offset_mv, step_mv);
      residual_nearest = offset_mv + (nearest - 64) * step_mv;
      within_reach = (offset_mv >= -63.0 * step_mv) && (offset_mv <= 64.0 * step_mv);
      if (within_reach)
        ok = ((residual < 0.0 ? -residual : residual) <=
              (residual_nearest < 0.0 ? -residual_nearest : residual_nearest) + TIE_MARGIN_MV);
      else ok = (code == nearest);
      if (expect_code >= 0 && code != expect_code) ok = 1'b0;
      verdict = (ok && errors == 0) ? "pass" : (listed_miss != 0 && errors == 0) ? "listed_miss" : "fail";
      $display("case %s offset_mv %.3f step_mv %.3f code %0d nearest %0d residual_mv %.4f %s errors %0d %s",
               case_name, offset_mv, step_mv, code, nearest, residual,
               within_reach ? "inside" : "outside", errors, verdict);
    end
    $display("end of case %s", case_name);
    $finish;
  end

endmodule
