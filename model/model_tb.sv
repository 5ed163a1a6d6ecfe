// Model testbench: converts a list of levels, a coherent tone or a slow ramp and writes one code a line

`timescale 1ns / 1fs

module model_tb;

    localparam real PERIOD_NS = 1000.0 / 120.0;
    localparam real STEP_NS = 0.05;
    // The ramp moves a small fraction of an LSB a conversion, so a coarser drive step keeps long ramps quick.
    localparam real RAMP_STEP_NS = 1.0;
    localparam real VCM = 0.6;
    localparam real PI = 3.14159265358979;

    real  vinp;
    real  vinn;
    logic clk;
    logic rst_n;
    wire [7:0] data;
    wire       done;

    string parameters_path;
    string codes_path;
    string levels_path;
    real   levels[$];
    int    tone_bin;
    int    tone_points;
    real   tone_dbfs;
    bit    tone;
    int    ramp_conversions;
    real   ramp_volts;
    bit    ramp;
    int    conversions;
    int    codes_file;
    int    written = 0;

    sar_adc_model adc (
        .VINP  (vinp),
        .VINN  (vinn),
        .CLK   (clk),
        .RST_N (rst_n),
        .DATA  (data),
        .DONE  (done)
    );

    task automatic read_levels(input string path);
        int    file;
        int    count;
        int    line_number;
        string line;
        string extra;
        real   level;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the levels file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            count = $sscanf(line, "%f %s", level, extra);
            if (count <= 0) begin
                if (line.len() > 0 && line.substr(0, 0) != "\n") $fatal(1, "%s:%0d: not a level", path, line_number);
                continue;
            end
            if (count != 1) $fatal(1, "%s:%0d: one level a line", path, line_number);
            levels.push_back(level);
        end
        $fclose(file);
        if (levels.size() == 0) $fatal(1, "%s holds no level", path);
    endtask

    function automatic void drive(real vid);
        vinp = VCM + vid / 2.0;
        vinn = VCM - vid / 2.0;
    endfunction

    // plusargs
    initial begin
        if (!$value$plusargs("parameters=%s", parameters_path)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
        tone = 0;
        ramp = 0;
        if ($value$plusargs("levels=%s", levels_path)) begin
            read_levels(levels_path);
            conversions = levels.size();
        end else if ($value$plusargs("tone_bin=%d", tone_bin)) begin
            if (!$value$plusargs("tone_points=%d", tone_points)) $fatal(1, "no +tone_points=N");
            if (!$value$plusargs("tone_dbfs=%f", tone_dbfs)) $fatal(1, "no +tone_dbfs=D");
            if (tone_points <= 0 || tone_bin <= 0 || tone_bin >= tone_points / 2)
                $fatal(1, "tone bin %0d of %0d points is not a tone", tone_bin, tone_points);
            tone = 1;
            conversions = tone_points;
        end else if ($value$plusargs("ramp_conversions=%d", ramp_conversions)) begin
            if (!$value$plusargs("ramp_volts=%f", ramp_volts)) $fatal(1, "no +ramp_volts=V");
            if (ramp_conversions < 2 || ramp_volts <= 0.0)
                $fatal(1, "a ramp of %0d conversions to %g V is not a ramp", ramp_conversions, ramp_volts);
            ramp = 1;
            conversions = ramp_conversions;
        end else begin
            $fatal(1, "no +levels=FILE, +tone_bin=B nor +ramp_conversions=N");
        end

        adc.read_parameters(parameters_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "cannot write the codes file %s", codes_path);

        if (tone) apply_tone();
        else if (ramp) apply_ramp();
        else apply_levels();
    end

    // clock from absolute time, first rising edge at 0
    initial begin
        int edge_count;
        clk = 1'b1;
        edge_count = 0;
        forever begin
            #(PERIOD_NS * (edge_count + 0.5) - $realtime);
            clk = 1'b0;
            edge_count++;
            #(PERIOD_NS * edge_count - $realtime);
            clk = 1'b1;
            if (edge_count > 12 * (conversions + 4)) $fatal(1, "time-out after %0d cycles", edge_count);
        end
    end

    // reset released on the second falling edge
    initial begin
        rst_n = 1'b0;
        #(1.5 * PERIOD_NS);
        rst_n = 1'b1;
    end

    // Level m + 1 is applied half a cycle after DONE of conversion m.
    task automatic apply_levels();
        drive(levels[0]);
        for (int m = 0; m + 1 < conversions; m++) begin
            #((23.5 + 12 * m) * PERIOD_NS - $realtime);
            drive(levels[m + 1]);
        end
    endtask

    // tone, continuous from time 0
    task automatic apply_tone();
        real amplitude;
        real frequency_ghz;
        int  step;
        amplitude = $pow(10.0, tone_dbfs / 20.0) * 1.2;
        frequency_ghz = tone_bin * 1.0 / tone_points / (12.0 * PERIOD_NS);
        step = 0;
        forever begin
            drive(amplitude * $sin(2.0 * PI * frequency_ghz * $realtime));
            step++;
            #(STEP_NS * step - $realtime);
        end
    endtask

    // Ramp from -ramp_volts to +ramp_volts over the whole run, continuous from time 0. Conversion j holds
    // its input at edge 15 + 12 j, so its level is about -ramp_volts + 2 ramp_volts (j + 1.25) / ramp_conversions.
    task automatic apply_ramp();
        real slope;
        int  step;
        slope = 2.0 * ramp_volts / (ramp_conversions * 12.0 * PERIOD_NS);
        step = 0;
        forever begin
            drive(-ramp_volts + slope * $realtime);
            step++;
            #(RAMP_STEP_NS * step - $realtime);
        end
    endtask

    // DATA and DONE change on the same edge, so the code is read mid-cycle
    always @(negedge clk) begin
        if (done === 1'b1) begin
            $fdisplay(codes_file, "%0d", data);
            written++;
            if (written == conversions) begin
                $fclose(codes_file);
                $finish;
            end
        end
    end

endmodule
