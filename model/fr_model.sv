// fr_model: real-number model of the Fanrise modulator
`timescale 1ns / 1ps

module fr_model (
    input  logic       clk,
    input  logic       en,
    input  logic       cal,
    input  logic [6:0] trim,
    input  real        vin,
    output logic       qh,
    output logic       ql
);

    // block parameters, read at time 0
    localparam int N_SCALAR = 21;
    localparam int N_TRIM = 128;

    real unit_v;
    real int1_leak, int1_gain_x, int1_gain_y, int1_clip;
    real int2_leak, int2_gain, int2_clip;
    real int1_sat, int1_hold, int2_sat, int2_hold;
    real sum_h_c1, sum_h_c2, sum_h_th;
    real sum_l_c1, sum_l_c2, sum_l_th;
    real sample_gain_error, sample_quad;
    real noise_sigma;
    real trim_offset_mv [0:N_TRIM-1];

    // loop state
    real v1, v2, u;
    real w1, w2;        // charge states: the outputs until they saturate
    integer y;
    logic clipped;
    longint unsigned clip_count;

    logic [63:0] noise_state;

    function automatic string scalar_name(input integer index);
        case (index)
            0: return "unit_v";
            1: return "int1_leak";
            2: return "int1_gain_x";
            3: return "int1_gain_y";
            4: return "int1_clip";
            5: return "int2_leak";
            6: return "int2_gain";
            7: return "int2_clip";
            8: return "sum_h_c1";
            9: return "sum_h_c2";
            10: return "sum_h_th";
            11: return "sum_l_c1";
            12: return "sum_l_c2";
            13: return "sum_l_th";
            14: return "sample_gain_error";
            15: return "sample_quad";
            16: return "noise_sigma";
            17: return "int1_sat";
            18: return "int1_hold";
            19: return "int2_sat";
            20: return "int2_hold";
            default: return "";
        endcase
    endfunction

    function automatic integer scalar_index(input string name);
        for (int k = 0; k < N_SCALAR; k++)
            if (name == scalar_name(k)) return k;
        return -1;
    endfunction

    // Read every parameter exactly once
    task automatic read_parameters();
        string path, line, name, extra_text;
        reg [8*64-1:0] name_bits;
        reg [8*64-1:0] extra;
        real value;
        integer fd, count, index, line_number;
        real scalars [0:N_SCALAR];
        bit seen [0:N_SCALAR + N_TRIM];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "fr_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "fr_model: cannot open %s", path);
        for (int k = 0; k <= N_SCALAR + N_TRIM; k++) seen[k] = 0;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            line_number++;
            if (count <= 0 || line == "\n") continue;
            // a sentinel word catches a trailing remainder on both simulators
            count = $sscanf({line, " end"}, "%s %f %s", name_bits, value, extra);
            if (count != 3 || $sformatf("%0s", extra) != "end")
                $fatal(1, "fr_model: %s:%0d: unparsed line: %s", path, line_number, line);
            name = $sformatf("%0s", name_bits);
            index = scalar_index(name);
            if (index < 0) begin
                if (name.len() < 16 || name.substr(0, 14) != "trim_offset_mv_")
                    $fatal(1, "fr_model: %s:%0d: unknown parameter %s", path, line_number, name);
                extra_text = name.substr(15, name.len() - 1);
                if ($sscanf(extra_text, "%d", index) != 1 || index < 0 || index >= N_TRIM
                    || $sformatf("%0d", index) != extra_text)
                    $fatal(1, "fr_model: %s:%0d: bad trim code in %s", path, line_number, name);
                trim_offset_mv[index] = value;
                index = N_SCALAR + index;
            end else begin
                scalars[index] = value;
            end
            if (seen[index])
                $fatal(1, "fr_model: %s:%0d: %s given twice", path, line_number, name);
            seen[index] = 1;
        end
        $fclose(fd);
        for (int k = 0; k < N_SCALAR + N_TRIM; k++)
            if (!seen[k]) begin
                if (k < N_SCALAR) $fatal(1, "fr_model: %s: %s missing", path, scalar_name(k));
                else $fatal(1, "fr_model: %s: trim_offset_mv_%0d missing", path, k - N_SCALAR);
            end

        unit_v = scalars[0];
        int1_leak = scalars[1];
        int1_gain_x = scalars[2];
        int1_gain_y = scalars[3];
        int1_clip = scalars[4];
        int2_leak = scalars[5];
        int2_gain = scalars[6];
        int2_clip = scalars[7];
        sum_h_c1 = scalars[8];
        sum_h_c2 = scalars[9];
        sum_h_th = scalars[10];
        sum_l_c1 = scalars[11];
        sum_l_c2 = scalars[12];
        sum_l_th = scalars[13];
        sample_gain_error = scalars[14];
        sample_quad = scalars[15];
        noise_sigma = scalars[16];
        int1_sat = scalars[17];
        int1_hold = scalars[18];
        int2_sat = scalars[19];
        int2_hold = scalars[20];
        if (!(unit_v > 0.0) || !(int1_clip > 0.0) || !(int2_clip > 0.0) || noise_sigma < 0.0)
            $fatal(1, "fr_model: %s: unit_v and the clips must be positive, noise_sigma not negative", path);
        if (!(int1_sat >= int1_clip) || !(int2_sat >= int2_clip) || !(int1_hold >= 0.0)
            || !(int2_hold >= 0.0))
            $fatal(1, "fr_model: %s: each saturation must reach its clip, the holds not negative", path);
    endtask

    // Seed the noise (splitmix64, never zero)
    task automatic seed_noise();
        longint unsigned seed;
        logic [63:0] z;
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "fr_model: no +model_seed=N");
        z = seed + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        noise_state = (z == 0) ? 64'h1 : z;
    endtask

    // Draw uniform in (0, 1] (xorshift64*)
    function automatic real uniform();
        logic [63:0] product;
        noise_state = noise_state ^ (noise_state >> 12);
        noise_state = noise_state ^ (noise_state << 25);
        noise_state = noise_state ^ (noise_state >> 27);
        product = noise_state * 64'h2545F4914F6CDD1D;
        return (real'(product[63:11]) + 1.0) * (2.0 ** -53);
    endfunction

    // Draw unit normal (Box-Muller)
    function automatic real gauss();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    initial begin
        read_parameters();
        seed_noise();
        v1 = 0.0;
        v2 = 0.0;
        w1 = 0.0;
        w2 = 0.0;
        u = 0.0;
        y = 0;
        qh = 0;
        ql = 0;
        clipped = 0;
        clip_count = 0;
    end

    // Run one cycle per rising edge
    always @(posedge clk) begin
        real x, x_sampled, offset, noise, u_h, u_l, w1_next, w2_next;
        logic high, low, hit;
        if (!en) begin
            // clear integrators and latches
            v1 = 0.0;
            v2 = 0.0;
            w1 = 0.0;
            w2 = 0.0;
            u = 0.0;
            y = 0;
            qh <= 0;
            ql <= 0;
            clipped = 0;
        end else begin
            // short the input in calibration
            x = cal ? 0.0 : vin / unit_v;
            x_sampled = x * (1.0 + sample_gain_error + sample_quad * x);
            offset = 1e-3 * trim_offset_mv[trim] / unit_v;
            noise = noise_sigma * gauss();

            // sum and compare
            u_h = x + sum_h_c1 * v1 + sum_h_c2 * v2;
            u_l = x + sum_l_c1 * v1 + sum_l_c2 * v2;
            u = x + 0.5 * (sum_h_c1 + sum_l_c1) * v1 + 0.5 * (sum_h_c2 + sum_l_c2) * v2;
            high = u_h > sum_h_th;
            low = u_l < sum_l_th;
            // both set is no valid code: the DAC decoder takes it as 0
            y = (high && !low) ? 1 : (low && !high) ? -1 : 0;
            qh <= high;
            ql <= low;

            // integrate, leak and saturate
            // The offset, the noise and the sampling error enter int1 alone, because the
            // summation takes x from the pins. With OTA gain A, charge conservation on
            // the summing node gives int1_leak = Cint (1 + 1/A) / (Cint (1 + 1/A) + (Cs + Cdac)/A).
            // Saturation: an output stops at its OTA's saturated level (sat); the charge
            // state w runs on past it by at most hold, which the summing node keeps and
            // the way back must first undo; charge beyond that is lost.
            // int2 takes v1 as it was in this cycle's p1
            w1_next = int1_leak * w1 + int1_gain_x * (x_sampled + offset + noise)
                      - int1_gain_y * y;
            w2_next = int2_leak * w2 + int2_gain * v1;
            w1 = clip(w1_next, int1_sat + int1_hold);
            v1 = clip(w1, int1_sat);
            w2 = clip(w2_next, int2_sat + int2_hold);
            v2 = clip(w2, int2_sat);
            // a count of the cycles that leave an OTA's linear range (clip)
            hit = v1 > int1_clip || v1 < -int1_clip || v2 > int2_clip || v2 < -int2_clip;
            clipped = hit;
            if (hit) clip_count = clip_count + 1;
        end
    end

endmodule
