// Self-checking bench of sar_logic against the model: every code centre and both sides of every transition

`timescale 1ns / 1fs

module logic_bench;

    localparam real PERIOD_NS = 1000.0 / 120.0;
    localparam real VCM = 0.6;
    localparam real LSB = 2.4 / 256.0;
    localparam int  FIRST_EDGE = 12;
    localparam int  REPORTED = 10;

    real  vinp;
    real  vinn;
    logic clk;
    logic rst_n;
    wire [7:0] data;
    wire       done;

    string parameters_path;
    real   levels[$];
    int    expected[$];
    int    failures = 0;
    int    rising_edges = 0;
    bit    higher_p;
    logic [6:0] previous_dacp;
    logic [6:0] previous_dacn;
    logic [7:0] previous_data = 8'd0;

    sar_adc_model adc (
        .VINP  (vinp),
        .VINN  (vinn),
        .CLK   (clk),
        .RST_N (rst_n),
        .DATA  (data),
        .DONE  (done)
    );

    function automatic int ideal_code(real vid);
        int code;
        code = $rtoi($floor(vid / LSB)) + 128;
        if (code < 0) return 0;
        if (code > 255) return 255;
        return code;
    endfunction

    function automatic void add_level(real vid);
        levels.push_back(vid);
        expected.push_back(ideal_code(vid));
    endfunction

    function automatic void drive(real vid);
        vinp = VCM + vid / 2.0;
        vinn = VCM - vid / 2.0;
    endfunction

    task automatic fail(input int conversion, input int cycle, input string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0.3f ns, conversion %0d, cycle %0d: %s", $realtime, conversion, cycle, what);
    endtask

    // levels
    initial begin
        if (!$value$plusargs("parameters=%s", parameters_path)) $fatal(1, "no +parameters=FILE");
        adc.read_parameters(parameters_path);

        for (int code = 0; code < 256; code++) add_level((code - 128 + 0.5) * LSB);
        for (int code = 1; code < 256; code++) begin
            add_level((code - 128 - 0.1) * LSB);
            add_level((code - 128 + 0.1) * LSB);
        end

        drive(levels[0]);
        for (int m = 0; m + 1 < levels.size(); m++) begin
            #((23.5 + 12 * m) * PERIOD_NS - $realtime);
            drive(levels[m + 1]);
        end
    end

    // clock and reset
    initial begin
        clk = 1'b1;
        forever begin
            #(PERIOD_NS * (rising_edges + 0.5) - $realtime);
            clk = 1'b0;
            #(PERIOD_NS * (rising_edges + 1) - $realtime);
            clk = 1'b1;
            rising_edges++;
            if (rising_edges > 12 * (levels.size() + 4)) $fatal(1, "time-out after %0d cycles", rising_edges);
        end
    end

    initial begin
        rst_n = 1'b0;
        #(1.5 * PERIOD_NS);
        rst_n = 1'b1;
    end

    // Checks run mid-cycle, on what the last rising edge set up.
    always @(negedge clk) begin : scoreboard
        int   conversion;
        int   cycle;
        int   group;
        logic [6:0] added_p;
        logic [6:0] added_n;

        conversion = (rising_edges - FIRST_EDGE) / 12;
        cycle = (rising_edges - FIRST_EDGE) % 12;
        if (rising_edges < FIRST_EDGE) begin
            conversion = -1;
            cycle = rising_edges;
        end

        // Icarus 13 takes $isunknown of a concatenation as true inside an if, so a reduction XOR finds x and z.
        if ((^{adc.SAMPLE, adc.BOOST, adc.CMP_EN, adc.DACP, adc.DACN, data, done}) === 1'bx)
            fail(conversion, cycle, "an output is unknown");
        if (data !== previous_data && !(conversion >= 0 && cycle == 11))
            fail(conversion, cycle, "DATA changed without DONE");

        if (conversion < 0) begin
            if (adc.SAMPLE !== 1'b0 || adc.CMP_EN !== 1'b0 || done !== 1'b0 || adc.DACP !== 7'd0 || adc.DACN !== 7'd0)
                fail(conversion, cycle, "not idle before the first conversion");
        end else begin
            if (adc.SAMPLE !== (cycle <= 2)) fail(conversion, cycle, $sformatf("SAMPLE is %b", adc.SAMPLE));
            if (adc.BOOST !== (cycle == 1 || cycle == 2)) fail(conversion, cycle, $sformatf("BOOST is %b", adc.BOOST));
            if (adc.CMP_EN !== (cycle >= 3 && cycle <= 10)) fail(conversion, cycle, $sformatf("CMP_EN is %b", adc.CMP_EN));
            if (done !== (cycle == 11)) fail(conversion, cycle, $sformatf("DONE is %b", done));

            // bottom plates
            if (cycle <= 3 || cycle == 11) begin
                if (adc.DACP !== 7'd0 || adc.DACN !== 7'd0)
                    fail(conversion, cycle, $sformatf("bottom plates not at VREF, DACP %b DACN %b", adc.DACP, adc.DACN));
            end else begin
                group = 10 - cycle;
                added_p = adc.DACP & ~previous_dacp;
                added_n = adc.DACN & ~previous_dacn;
                if ((previous_dacp & ~adc.DACP) != 0 || (previous_dacn & ~adc.DACN) != 0)
                    fail(conversion, cycle, "a grounded group returned to VREF");
                if ((adc.DACP & adc.DACN) != 0)
                    fail(conversion, cycle, "a group is grounded on both sides");
                if ((added_p | added_n) !== 7'(1 << group))
                    fail(conversion, cycle, $sformatf("groups grounded %b on P and %b on N, expected group %0d alone",
                                                      added_p, added_n, group));
                else if ((added_p != 0) != higher_p)
                    fail(conversion, cycle, $sformatf("group %0d grounded on the lower side", group));
            end

            // result
            if (cycle == 11) begin
                if (data !== 8'(expected[conversion]))
                    fail(conversion, cycle, $sformatf("DATA %0d for %.6f V, expected %0d", data, levels[conversion],
                                                      expected[conversion]));
                if (conversion + 1 == levels.size()) begin
                    $display("conversions checked: %0d", levels.size());
                    $display("failures = %0d", failures);
                    $finish;
                end
            end
        end

        higher_p = adc.top_p > adc.top_n;
        previous_dacp = adc.DACP;
        previous_dacn = adc.DACN;
        previous_data = data;
    end

endmodule
