// SAR conversion sequencer

module sar_sequencer (
    input  logic       clkb,
    input  logic       clks,
    input  logic       pd,
    input  logic       decp,
    input  logic [6:0] state,
    output logic [6:0] en,
    output logic       rst,
    output logic       cmpen,
    output logic       trk,
    output logic [7:0] code,
    output logic       valid
);

    localparam logic [2:0] WAKE_FRAMES = 3'd4;

    logic [1:0] pd_sync;
    logic       sleep;
    logic [1:0] clks_history;
    logic       frame_start;
    logic       last_period;
    logic [2:0] wake_count;
    logic       publish;

    // Assert sleep at once, release it on the second falling edge
    always_ff @(negedge clkb or posedge pd)
        if (pd)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};

    assign sleep = pd_sync[1];

    // Sample CLKS half a period away from its edges
    always_ff @(posedge clkb or posedge sleep)
        if (sleep)
            clks_history <= 2'b00;
        else
            clks_history <= {clks_history[0], clks};

    assign frame_start = clks_history[1] & ~clks_history[0];

    // Step the group enable through periods 1 to 8
    always_ff @(negedge clkb or posedge sleep)
        if (sleep) begin
            en          <= '0;
            last_period <= 1'b0;
            cmpen       <= 1'b0;
            rst         <= 1'b1;
            trk         <= 1'b0;
        end else begin
            if (frame_start)
                {en, last_period} <= 8'b1000_0000;
            else
                {en, last_period} <= {1'b0, en};
            cmpen <= frame_start | (|en);
            rst   <= ~(frame_start | (|en));
            trk   <= ~(frame_start | (|en));
        end

    // Publish the code and count frames since wake-up
    // The upper seven bits are the group states themselves, read a period
    // after the last enable fell and before RST clears them, so the code
    // always matches the DAC. Bit 0 is the termination comparison.
    always_ff @(negedge clkb or posedge sleep)
        if (sleep) begin
            code       <= '0;
            wake_count <= '0;
            publish    <= 1'b0;
        end else begin
            publish <= last_period && wake_count == WAKE_FRAMES;
            if (last_period) begin
                code <= {state, decp};
                if (wake_count != WAKE_FRAMES)
                    wake_count <= wake_count + 3'd1;
            end
        end

    // Raise valid half a period after the code changes
    always_ff @(posedge clkb or posedge sleep)
        if (sleep)
            valid <= 1'b0;
        else
            valid <= publish;

endmodule
