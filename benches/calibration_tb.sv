// calibration_tb: fr_cal around fr_model
`timescale 1ns / 1ps

module calibration_tb;

    localparam real HALF_PERIOD = 3.90625;  // ns of model time
    localparam int RESET_CYCLES = 2;
    localparam int MAX_CYCLES = 7 * (64 + 4096) + 16;

    logic clk = 0;
    logic en = 0;
    logic cal, qh, ql, done;
    logic [6:0] trim;
    real vin = 0.0;
    integer cycle;

    fr_cal logic_under_test (
        .clk(clk), .en(en), .qh(qh), .ql(ql), .cal(cal), .trim(trim), .done(done)
    );

    fr_model modulator (
        .clk(clk), .en(en), .cal(cal), .trim(trim), .vin(vin), .qh(qh), .ql(ql)
    );

    task automatic tick();
        #HALF_PERIOD clk = 1;
        #HALF_PERIOD clk = 0;
    endtask

    initial begin
        // hold EN low, then calibrate
        repeat (RESET_CYCLES) tick();
        en = 1;
        cycle = 0;
        while (!done && cycle < MAX_CYCLES) begin
            tick();
            cycle++;
        end
        if (!done)
            $fatal(1, "calibration_tb: no done after %0d cycles", cycle);
        if (cal)
            $fatal(1, "calibration_tb: CAL still high after done");
        $display("calibration_tb: code %0d cycles %0d", trim, cycle);
        $finish;
    end

endmodule
