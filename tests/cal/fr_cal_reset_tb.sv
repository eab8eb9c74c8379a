// fr_cal_reset_tb: known outputs after reset

`timescale 1ns/1ps

module fr_cal_reset_tb;

  localparam realtime PERIOD = 7812.5ns;
  localparam int RESET_CYCLES = 4;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       qh = 1'bx;
  logic       ql = 1'bx;
  logic       cal;
  logic [6:0] trim;
  logic       done;
  int         unknown = 0;
  int         checks = 0;

  fr_cal dut (.clk, .en, .qh, .ql, .cal, .trim, .done);

  always #(PERIOD / 2) clk = ~clk;

  // Count output bits at x or z
  task automatic count_unknown(string when);
    logic [8:0] outputs;
    int found;
    outputs = {cal, trim, done};
    found = 0;
    foreach (outputs[k]) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found++;
    checks++;
    unknown += found;
    $display("%-44s cal %b trim %b done %b unknown %0d", when, cal, trim, done, found);
  endtask

  // Hold EN low with the inputs at one level, clocked
  task automatic hold_reset(logic level, string name);
    qh = level;
    ql = level;
    count_unknown($sformatf("EN low, inputs %s, before a clock edge", name));
    repeat (RESET_CYCLES) @(posedge clk);
    #1;
    count_unknown($sformatf("EN low, inputs %s, %0d edges", name, RESET_CYCLES));
  endtask

  initial begin
    // Assert EN low from power-up, with no clock edge yet
    #(PERIOD / 8);
    en = 1'b0;
    #1;
    count_unknown("EN low from power-up, inputs x");
    hold_reset(1'bx, "x");
    hold_reset(1'b0, "0");
    hold_reset(1'b1, "1");
    hold_reset(1'bz, "z");

    // Run with unknown inputs, then reset again
    en = 1'b1;
    repeat (200) @(posedge clk);
    #(PERIOD / 8);
    en = 1'b0;
    #1;
    count_unknown("EN low after running on x inputs");
    repeat (RESET_CYCLES) @(posedge clk);
    #1;
    count_unknown("EN low after running, clocked");

    $display("reset checks %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
