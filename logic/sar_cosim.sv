// Sequencer wrapper for d_cosim

// Keep one input and one output vector, because the Verilator wrapper that
// d_cosim loads reorders separate ports. The first node that a deck lists for
// each vector is its top bit (state[6] and valid).
//
// rst leaves inverted. d_cosim holds every output at 0 through the operating
// point, and the deck inverts this bit back, so the DAC groups start in reset
// rather than in whatever state their latches find.
module sar_cosim (
    input  logic [10:0] in,
    output logic [18:0] out
);

    logic rst;

    assign out[7] = ~rst;

    sar_sequencer sequencer (
        .clkb  (in[0]),
        .clks  (in[1]),
        .pd    (in[2]),
        .decp  (in[3]),
        .state (in[10:4]),
        .en    (out[6:0]),
        .rst   (rst),
        .cmpen (out[8]),
        .trk   (out[9]),
        .code  (out[17:10]),
        .valid (out[18])
    );

endmodule
