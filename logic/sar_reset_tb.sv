// Sequencer reset test

`timescale 1ps / 1ps

module sar_reset_tb;

    localparam int PERIOD = 5208;
    localparam int HALF = PERIOD / 2;
    localparam int TRIALS = 40;
    localparam int SEED = 7134;

    int random_state = SEED;
    int unknown_outputs = 0;

    // Each instance starts from x
    logic        clkb_stopped = 1'b0;
    logic        pd_stopped;
    logic [18:0] out_stopped;

    logic        clkb_running = 1'b0;
    logic        clks_running;
    logic        decp_running;
    logic [6:0]  state_running;
    logic        pd_running;
    logic [18:0] out_running;

    logic        clkb_random = 1'b0;
    logic        clks_random = 1'b1;
    logic        decp_random = 1'b0;
    logic [6:0]  state_random = '0;
    logic        pd_random = 1'b0;
    logic [18:0] out_random;

    sar_sequencer stopped (
        .clkb  (clkb_stopped),
        .clks  (1'bx),
        .pd    (pd_stopped),
        .decp  (1'bx),
        .state (7'bx),
        .en    (out_stopped[6:0]),
        .rst   (out_stopped[7]),
        .cmpen (out_stopped[8]),
        .trk   (out_stopped[9]),
        .code  (out_stopped[17:10]),
        .valid (out_stopped[18])
    );

    sar_sequencer running (
        .clkb  (clkb_running),
        .clks  (clks_running),
        .pd    (pd_running),
        .decp  (decp_running),
        .state (state_running),
        .en    (out_running[6:0]),
        .rst   (out_running[7]),
        .cmpen (out_running[8]),
        .trk   (out_running[9]),
        .code  (out_running[17:10]),
        .valid (out_running[18])
    );

    sar_sequencer randomized (
        .clkb  (clkb_random),
        .clks  (clks_random),
        .pd    (pd_random),
        .decp  (decp_random),
        .state (state_random),
        .en    (out_random[6:0]),
        .rst   (out_random[7]),
        .cmpen (out_random[8]),
        .trk   (out_random[9]),
        .code  (out_random[17:10]),
        .valid (out_random[18])
    );

    function automatic int count_unknown(input logic [18:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 19; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic tally(input string name, input int unknown, input int checks);
        if (checks == 0) begin
            $display("%s: no check ran", name);
            unknown = 19;
        end
        $display("%s: %0d unknown output bits in %0d checks", name, unknown, checks);
        unknown_outputs += unknown;
    endtask

    function automatic int pick(input int range);
        return {$random(random_state)} % range;
    endfunction

    initial begin : test
        int unknown, checks;

        $display("pd asserted from x with CLKB stopped");
        unknown = 0;
        checks = 0;
        #1000 pd_stopped = 1'b1;
        #1;
        unknown += count_unknown(out_stopped);
        checks++;
        #50000;
        unknown += count_unknown(out_stopped);
        checks++;
        tally("clock stopped from x", unknown, checks);

        $display("pd asserted from x with the clocks running");
        unknown = 0;
        checks = 0;
        fork
            forever begin
                #HALF clkb_running = ~clkb_running;
            end
        join_none
        repeat (17) @(negedge clkb_running);
        #1300 pd_running = 1'b1;
        #1;
        unknown += count_unknown(out_running);
        checks++;
        repeat (48) begin
            @(clkb_running);
            #1;
            unknown += count_unknown(out_running);
            checks++;
        end
        tally("clock running from x", unknown, checks);

        $display("pd asserted from random states, %0d trials", TRIALS);
        unknown = 0;
        checks = 0;
        for (int trial = 0; trial < TRIALS; trial++) begin
            bit stop_clock;
            pd_random = 1'b0;

            // Drive random frames, so that pd lands in any state
            repeat (24 + pick(400)) begin
                #HALF clkb_random = ~clkb_random;
                if (clkb_random == 1'b0) begin
                    if (pick(6) == 0)
                        clks_random = ~clks_random;
                    decp_random = pick(2);
                    state_random = pick(128);
                end
            end

            // Assert pd with the clock stopped or running
            stop_clock = trial % 2;
            #(1 + pick(HALF - 2)) pd_random = 1'b1;
            #1;
            unknown += count_unknown(out_random);
            checks++;
            repeat (stop_clock ? 0 : 6) begin
                #HALF clkb_random = ~clkb_random;
                #1;
                unknown += count_unknown(out_random);
                checks++;
            end
            if (stop_clock) begin
                #20000;
                unknown += count_unknown(out_random);
                checks++;
            end
        end
        tally("random states", unknown, checks);

        $display("release and two frames of known inputs");
        unknown = 0;
        checks = 0;
        pd_random = 1'b0;
        for (int edge_count = 0; edge_count < 48; edge_count++) begin
            #HALF clkb_random = ~clkb_random;
            if (clkb_random == 1'b0) begin
                clks_random = (edge_count / 12) % 2;
                decp_random = pick(2);
                state_random = pick(128);
            end
            #1;
            unknown += count_unknown(out_random);
            checks++;
        end
        tally("after release", unknown, checks);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
