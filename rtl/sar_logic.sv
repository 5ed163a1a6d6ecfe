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
    logic [3:0] next_cycle;
    logic [6:0] active;
    logic       returning;

    // DEC is the one late input. Each register that takes it sees it through one o21ai,
    // D = ~((idle | dec) & free), where free is low while the register keeps its own value. The terms are
    // kept as nets, because synthesis would otherwise fold them into gates further down DEC's path.
    (* keep *) logic       dec_n;
    (* keep *) logic       waiting;
    (* keep *) logic [6:0] idle;
    (* keep *) logic [6:0] free_p;
    (* keep *) logic [6:0] free_n;
    (* keep *) logic       free_0;

    // reset synchronizer
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];
    assign next_cycle = (cycle == 4'(LAST_CYCLE)) ? 4'd0 : cycle + 4'd1;

    // DEC register terms
    // No group is active while the array returns, so a DAC bit is kept exactly when it is idle and the
    // array does not return.
    assign dec_n   = ~DEC;
    assign waiting = ~returning;
    assign idle    = ~active;
    assign free_p  = ~(DACP & {7{waiting}});
    assign free_n  = ~(DACN & {7{waiting}});
    assign free_0  = ~(DATA[0] & waiting);

    // cycle counter and outputs
    always_ff @(posedge CLK or negedge run_n) begin
        if (!run_n) begin
            cycle  <= 4'(START_CYCLE);
            primed <= 1'b0;
            active <= 7'd0;
            returning <= 1'b0;
            SAMPLE <= 1'b0;
            BOOST  <= 1'b0;
            CMP_EN <= 1'b0;
            DACP   <= 7'd0;
            DACN   <= 7'd0;
            DATA   <= 8'd0;
            DONE   <= 1'b0;
        end else begin
            cycle  <= next_cycle;
            primed <= primed || (cycle == 4'(LAST_CYCLE));
            SAMPLE <= (cycle == 4'(LAST_CYCLE)) || (cycle < 4'd2);
            // the switch gate is lifted above VDD only from edge 1, once the top plate has left the old sample
            BOOST  <= (cycle < 4'd2);
            CMP_EN <= primed && (cycle >= 4'd2) && (cycle <= 4'd9);
            DONE   <= primed && (cycle == 4'd10);

            // The group that the next edge writes, and the return, are decoded a cycle ahead, so DEC, which
            // arrives late in the cycle, passes one gate to the registers.
            active    <= (primed && next_cycle >= 4'd3 && next_cycle <= 4'd9) ? 7'(1) << (4'd9 - next_cycle) : 7'd0;
            returning <= primed && (next_cycle == 4'd10);

            // Edge 4 grounds group 6 and edge 10 group 0. DACP keeps the first seven decisions,
            // since a group goes to ground on the P side exactly when DEC was 1.
            // At the last decision the array goes back to VREF while the top plates float.
            DACP    <= ~((idle | {7{dec_n}}) & free_p);  // DACP | (active & DEC), cleared at the return
            DACN    <= ~((idle | {7{DEC}}) & free_n);    // DACN | (active & ~DEC), cleared at the return
            DATA[0] <= ~((waiting | dec_n) & free_0);    // DEC at the return, otherwise held
            if (returning) DATA[7:1] <= DACP;
        end
    end

endmodule
