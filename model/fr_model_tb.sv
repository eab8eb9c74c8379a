// fr_model_tb: drives fr_model from a stimulus file
`timescale 1ns / 1ps

module fr_model_tb;

    localparam real HALF_PERIOD = 3.90625;

    logic clk = 0;
    logic en = 0;
    logic cal = 0;
    logic [6:0] trim = 7'd64;
    real vin = 0.0;
    logic qh, ql;

    fr_model dut (
        .clk(clk), .en(en), .cal(cal), .trim(trim), .vin(vin), .qh(qh), .ql(ql)
    );

    string stimulus_path, output_path, line;
    integer stimulus, record, count, cycle, reset_cycles, trim_code, cal_flag;
    real value, v1_before, v2_before;
    reg [8*64-1:0] extra;

    task automatic tick();
        #HALF_PERIOD clk = 1;
        #HALF_PERIOD clk = 0;
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "fr_model_tb: no +stimulus=FILE");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "fr_model_tb: no +output=FILE");
        if (!$value$plusargs("trim=%d", trim_code)) trim_code = 64;
        if (!$value$plusargs("cal=%d", cal_flag)) cal_flag = 0;
        if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 2;
        if (trim_code < 0 || trim_code > 127)
            $fatal(1, "fr_model_tb: trim %0d outside 0..127", trim_code);
        trim = trim_code[6:0];
        cal = cal_flag != 0;

        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "fr_model_tb: cannot open %s", stimulus_path);
        record = $fopen(output_path, "w");
        if (record == 0)
            $fatal(1, "fr_model_tb: cannot write %s", output_path);

        // hold EN low
        repeat (reset_cycles) tick();
        en = 1;

        // write y, v1, v2, u, clip a cycle
        cycle = 0;
        while (!$feof(stimulus)) begin
            line = "";
            count = $fgets(line, stimulus);
            if (count <= 0 || line == "\n") continue;
            if ($sscanf({line, " end"}, "%f %s", value, extra) != 2
                || $sformatf("%0s", extra) != "end")
                $fatal(1, "fr_model_tb: %s:%0d: unparsed line: %s", stimulus_path,
                       cycle + 1, line);
            vin = value;
            v1_before = dut.v1;
            v2_before = dut.v2;
            tick();
            $fwrite(record, "%0d %.9e %.9e %.9e %0d\n", $signed({1'b0, qh}) - $signed({1'b0, ql}),
                    v1_before, v2_before, dut.u, dut.clipped);
            cycle++;
        end
        $fclose(stimulus);
        $fclose(record);
        if (cycle == 0)
            $fatal(1, "fr_model_tb: %s holds no input", stimulus_path);
        $display("fr_model_tb: %0d cycles, %0d clipped", cycle, dut.clip_count);
        $finish;
    end

endmodule
