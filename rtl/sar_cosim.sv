// sar_logic with one input and one output vector for d_cosim

module sar_cosim (
    input  logic [2:0]  in,
    output logic [25:0] out
);

    // vlnggen reorders separate ports, so the bench sees only these two vectors
    sar_logic logic_core (
        .CLK    (in[2]),
        .RST_N  (in[1]),
        .DEC    (in[0]),
        .SAMPLE (out[25]),
        .BOOST  (out[24]),
        .CMP_EN (out[23]),
        .DACP   (out[22:16]),
        .DACN   (out[15:9]),
        .DATA   (out[8:1]),
        .DONE   (out[0])
    );

endmodule
