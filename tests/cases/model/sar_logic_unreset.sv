// Deliberate test bug: DATA is left out of the reset, so it stays x until the first DONE.
// SAR sequencer for the 8-bit differential converter.
// A conversion takes twelve CLK cycles (three of tracking, eight decisions and one to return the array to
// VREF and load DATA), and at each decision edge we ground the next bottom-plate group on whichever side
// the latched comparator output says is higher. Every register changes on the rising CLK edge.
// After reset the counter starts at cycle 3 with the comparator and DAC idle, so the first SAMPLE rise
// comes one full hold after reset while the boot capacitors of the sampling switches charge.

module sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DEC,
    output logic       SAMPLE,
    output logic       BOOST,
    output logic       CMP_EN,
    output logic [6:0] DACP,
    output logic [6:0] DACN,
    output logic [7:0] DATA,
    output logic       DONE
);

    localparam int unsigned LAST_CYCLE  = 11;
    localparam int unsigned START_CYCLE = 3;

    logic [1:0] reset_sync;
    logic       run_n;
    logic       primed;
    logic [3:0] cycle;
    logic [2:0] group;

    // reset synchronizer
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];
    assign group = 3'(4'd9 - cycle);

    // cycle counter and outputs
    always_ff @(posedge CLK or negedge run_n) begin
        if (!run_n) begin
            cycle  <= 4'(START_CYCLE);
            primed <= 1'b0;
            SAMPLE <= 1'b0;
            BOOST  <= 1'b0;
            CMP_EN <= 1'b0;
            DACP   <= 7'd0;
            DACN   <= 7'd0;
            DONE   <= 1'b0;
        end else begin
            cycle  <= (cycle == 4'(LAST_CYCLE)) ? 4'd0 : cycle + 4'd1;
            primed <= primed || (cycle == 4'(LAST_CYCLE));
            SAMPLE <= (cycle == 4'(LAST_CYCLE)) || (cycle < 4'd2);
            // the switch gate is lifted above VDD only from edge 1, once the top plate has left the old sample
            BOOST  <= (cycle < 4'd2);
            CMP_EN <= primed && (cycle >= 4'd2) && (cycle <= 4'd9);
            DONE   <= primed && (cycle == 4'd10);

            // Edge 4 grounds group 6 and edge 10 group 0. DACP keeps the first seven decisions,
            // since a group goes to ground on the P side exactly when DEC was 1.
            if (primed && cycle >= 4'd3 && cycle <= 4'd9) begin
                if (DEC) DACP[group] <= 1'b1;
                else     DACN[group] <= 1'b1;
            end

            // last decision, array back to VREF while the top plates float
            if (primed && cycle == 4'd10) begin
                DACP <= 7'd0;
                DACN <= 7'd0;
                DATA <= {DACP, DEC};
            end
        end
    end

endmodule
