// Reset test of sar_logic alone: every output at its reset value while RST_N is low, and known after every release

`timescale 1ns / 1fs

module logic_reset;

    localparam real PERIOD_NS = 1000.0 / 120.0;
    localparam real SETTLE_NS = 0.1;
    localparam int  LAST_EDGE = 150;
    localparam int  REPORTED = 10;

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic       dec_driven;
    logic       sample;
    logic       boost;
    logic       cmp_en;
    logic [6:0] dacp;
    logic [6:0] dacn;
    logic [7:0] data;
    logic       done;

    int unknown_outputs = 0;
    int wrong_reset_values = 0;
    int seed = 7;

    sar_logic dut (
        .CLK    (clk),
        .RST_N  (rst_n),
        .DEC    (dec),
        .SAMPLE (sample),
        .BOOST  (boost),
        .CMP_EN (cmp_en),
        .DACP   (dacp),
        .DACN   (dacn),
        .DATA   (data),
        .DONE   (done)
    );

    // clock from absolute time, first rising edge at 0
    initial begin
        clk = 1'b1;
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            #(PERIOD_NS * (edge_count - 0.5) - $realtime);
            clk = 1'b0;
            #(PERIOD_NS * edge_count - $realtime);
            clk = 1'b1;
        end
        #(SETTLE_NS * 2);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $finish;
    end

    // DEC from a fixed seed, changed on falling edges while the comparator would evaluate
    always @(negedge clk) dec <= dec_driven ? 1'($random(seed)) : 1'bx;

    task automatic wait_until(real edge_number);
        #(edge_number * PERIOD_NS - $realtime);
    endtask

    // every output against its reset value, x and z counted as wrong
    task automatic check_reset_state(input string when);
        int wrong;
        wrong = (sample !== 1'b0) + (boost !== 1'b0) + (cmp_en !== 1'b0) + (dacp !== 7'd0) + (dacn !== 7'd0)
                + (data !== 8'd0) + (done !== 1'b0);
        if (wrong > 0) begin
            if (wrong_reset_values < REPORTED)
                $display("FAIL at %0.3f ns, %s: SAMPLE %b BOOST %b CMP_EN %b DACP %b DACN %b DATA %b DONE %b", $realtime,
                         when, sample, boost, cmp_en, dacp, dacn, data, done);
            wrong_reset_values += wrong;
        end
    endtask

    // Reset sequence. DEC is left at x through each reset and the idle cycles after it.
    initial begin
        rst_n = 1'b0;
        dec_driven = 1'b0;

        // power-up reset, released on a falling edge
        wait_until(1.5);
        rst_n = 1'b1;
        wait_until(8.5);
        dec_driven = 1'b1;

        // asserted in a decision cycle, between edges, and released on a rising edge
        reset_pulse(42.3, 48, 54.5, "just after the assertion in a decision cycle");

        // asserted while tracking, released on a falling edge
        reset_pulse(85.7, 90.5, 96.5, "just after the assertion while tracking");
    end

    // times in clock periods
    task automatic reset_pulse(input real assert_at, input real release_at, input real driven_at, input string where);
        wait_until(assert_at);
        rst_n = 1'b0;
        dec_driven = 1'b0;
        #(SETTLE_NS);
        check_reset_state(where);
        wait_until(release_at);
        rst_n = 1'b1;
        wait_until(driven_at);
        dec_driven = 1'b1;
    endtask

    function automatic int unknown_count();
        return ((^sample) === 1'bx) + ((^boost) === 1'bx) + ((^cmp_en) === 1'bx) + ((^dacp) === 1'bx)
               + ((^dacn) === 1'bx) + ((^data) === 1'bx) + ((^done) === 1'bx);
    endfunction

    // every edge, once the registers have settled
    always @(clk) begin
        #(SETTLE_NS);
        if (rst_n === 1'b0) begin
            check_reset_state("in reset");
        end else if (unknown_count() > 0) begin
            if (unknown_outputs < REPORTED)
                $display("unknown at %0.3f ns: SAMPLE %b BOOST %b CMP_EN %b DACP %b DACN %b DATA %b DONE %b", $realtime,
                         sample, boost, cmp_en, dacp, dacn, data, done);
            unknown_outputs += unknown_count();
        end
    end

endmodule
