// Sequencer testbench with a converter model

`timescale 1ps / 1ps

module sar_sequencer_tb;

    localparam int PERIOD = 5208;
    localparam int SLOT = PERIOD / 8;
    localparam int BRIDGE_DELAY = 900;
    localparam int DECISION_DELAY = 1000;
    localparam real LSB = 0.6 / 128.0;
    localparam int MAX_FRAMES = 2048;
    localparam int MAX_REPORTS = 40;
    localparam int SEED = 4242;

    int random_state = SEED;

    logic       clkb = 1'b1;
    logic       clks = 1'b1;
    logic       pd = 1'b0;
    logic       decp = 1'b0;
    logic [6:0] en;
    logic       rst;
    logic       cmpen;
    logic       trk;
    logic [7:0] code;
    logic       valid;
    wire  [6:0] state;

    sar_sequencer dut (
        .clkb  (clkb),
        .clks  (clks),
        .pd    (pd),
        .decp  (decp),
        .state (state),
        .en    (en),
        .rst   (rst),
        .cmpen (cmpen),
        .trk   (trk),
        .code  (code),
        .valid (valid)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // Converter model

    real        vin = 0.0;
    real        held = 0.0;
    logic [6:0] group_set = '0;
    logic [6:0] group_sign = '0;
    wire  [6:0] en_late;
    wire        rst_late;
    wire        cmpen_late;

    assign #BRIDGE_DELAY en_late = en;
    assign #BRIDGE_DELAY rst_late = rst;
    assign #BRIDGE_DELAY cmpen_late = cmpen;

    // A group that never decided sits in its 0 direction, as cdac_switch forces it
    assign state = group_set & group_sign;

    always @(negedge clks)
        held = vin;

    function automatic real residue();
        real r;
        r = held;
        for (int g = 0; g < 7; g++)
            if (group_set[g])
                r = r - (group_sign[g] ? 1.0 : -1.0) * LSB * (1 << g);
        return r;
    endfunction

    // Resolve an exact tie high, so that the lower edge of each code bin
    // (both ends of full scale among them) converts to that code.
    always @(posedge clkb)
        if (cmpen_late === 1'b1 && pd === 1'b0) begin : decide
            logic decision;
            decision = residue() > -1.0e-6 * LSB;
            decp <= #DECISION_DELAY decision;
            for (int g = 0; g < 7; g++)
                if (en_late[g] === 1'b1) begin
                    group_sign[g] <= #DECISION_DELAY decision;
                    group_set[g]  <= #DECISION_DELAY 1'b1;
                end
        end

    always @(posedge rst_late)
        group_set <= '0;

    function automatic int ideal_code(input real v);
        real x;
        x = (v + 0.6) / LSB + 1.0e-6;
        if (x < 0.0)
            return 0;
        if (x >= 256.0)
            return 255;
        return $rtoi($floor(x));
    endfunction

    // Expected behaviour by period

    int   period_count = 0;
    int   slot = 0;
    int   release_period = -1000;
    int   releases = 0;
    bit   clks_running = 1'b1;
    bit   random_input = 1'b0;
    logic clks_at_rise = 1'b1;
    int   pd_rise_slot = -1;
    int   pd_fall_slot = -1;
    int   pd_rise_period = -1;
    int   pd_fall_period = -1;
    bit   frame_fall [MAX_FRAMES];
    int   frame_code [MAX_FRAMES];
    bit   frame_flagged [MAX_FRAMES];
    int   pattern_checks = 0;

    function automatic bit converting(input int frame);
        if (frame < 0 || frame >= MAX_FRAMES || 12 * frame < release_period + 3)
            return 1'b0;
        return frame_fall[frame];
    endfunction

    function automatic int conversions_up_to(input int frame);
        int count;
        count = 0;
        for (int f = frame; f >= 0 && 12 * f >= release_period + 3; f--)
            if (converting(f))
                count++;
        return count;
    endfunction

    task automatic expect_outputs(input string where, input logic [6:0] exp_en, input logic exp_rst,
                                  input logic exp_cmpen, input logic exp_trk, input logic [7:0] exp_code,
                                  input logic exp_valid);
        pattern_checks++;
        if (en !== exp_en || rst !== exp_rst || cmpen !== exp_cmpen || trk !== exp_trk ||
            code !== exp_code || valid !== exp_valid)
            fail($sformatf("%s: en %b rst %b cmpen %b trk %b code %0d valid %b, expected en %b rst %b cmpen %b trk %b code %0d valid %b",
                           where, en, rst, cmpen, trk, code, valid,
                           exp_en, exp_rst, exp_cmpen, exp_trk, exp_code, exp_valid));
    endtask

    task automatic expect_sleep(input string where);
        expect_outputs(where, 7'b0, 1'b1, 1'b0, 1'b0, 8'd0, 1'b0);
    endtask

    task automatic check_period(input bit high_phase);
        int         n, frame, step, g;
        logic [6:0] exp_en;
        logic       active;
        logic [7:0] exp_code;
        logic       exp_valid;
        string      where;

        n = period_count;
        frame = n / 12;
        step = n % 12;
        where = $sformatf("period %0d of frame %0d, %s phase", step, frame, high_phase ? "high" : "low");

        // Sleep until the synchronizer lets go
        if (pd !== 1'b0 || n <= release_period + 2) begin
            expect_sleep(where);
            return;
        end

        // Group enable and phase outputs
        active = converting(frame) && step >= 1 && step <= 8;
        exp_en = (active && step <= 7) ? 7'b1 << (7 - step) : 7'b0;

        // Last published code
        exp_code = 8'd0;
        for (g = frame; g >= 0 && 12 * g >= release_period + 3; g--)
            if (converting(g) && 12 * g + 9 <= n) begin
                exp_code = frame_code[g][7:0];
                break;
            end

        // Valid strobe from the fifth conversion on
        exp_valid = 1'b0;
        g = high_phase ? (n - 9) / 12 : (n - 10) / 12;
        if (n >= 9 && (high_phase ? (n - 9) % 12 == 0 : (n - 10) % 12 == 0) &&
            converting(g) && conversions_up_to(g) >= 5)
            exp_valid = 1'b1;

        expect_outputs(where, exp_en, !active, active, !active, exp_code, exp_valid);

        if (high_phase && exp_valid && valid === 1'b1 && code === exp_code)
            frame_flagged[g] = 1'b1;
    endtask

    // Clock and power-down driver, one eighth of a period a step

    time last_fall = 0;
    time last_rise = 0;
    time last_pd_rise = 0;

    task automatic raise_pd();
        pd = 1'b1;
        last_pd_rise = $time;
        fork
            begin
                #1 expect_sleep("just after pd rose");
            end
        join_none
    endtask

    task automatic drop_pd();
        pd = 1'b0;
        release_period = period_count;
        releases++;
    endtask

    task automatic step_slot();
        int frame, step;
        frame = period_count / 12;
        step = period_count % 12;
        case (slot)
            0: begin
                clkb = 1'b0;
                last_fall = $time;
                if (clks_running && step == 0)
                    clks = 1'b0;
                if (clks_running && step == 6)
                    clks = 1'b1;
                if (step == 0 && frame < MAX_FRAMES) begin
                    frame_fall[frame] = clks_at_rise === 1'b1 && clks === 1'b0;
                    frame_code[frame] = ideal_code(vin);
                    frame_flagged[frame] = 1'b0;
                end
            end
            2: check_period(1'b0);
            4: begin
                clkb = 1'b1;
                last_rise = $time;
                clks_at_rise = clks;
            end
            6: check_period(1'b1);
            default: ;
        endcase
        if (slot == 3 && step == 3 && random_input)
            vin = -0.62 + 1.24 * ({$random(random_state)} % 100000) / 100000.0;
        if (period_count == pd_rise_period && slot == pd_rise_slot)
            raise_pd();
        if (period_count == pd_fall_period && slot == pd_fall_slot)
            drop_pd();
        #SLOT;
        slot = (slot + 1) % 8;
        if (slot == 0)
            period_count++;
    endtask

    task automatic run_periods(input int count);
        repeat (8 * count)
            step_slot();
    endtask

    // Run until the next step is the given period and slot
    task automatic run_to(input int step, input int target_slot);
        step_slot();
        while (period_count % 12 != step || slot != target_slot)
            step_slot();
    endtask

    // Independent monitors

    int onehot_checks = 0;
    int edge_checks = 0;
    int valid_rises = 0;
    int valid_timing_checks = 0;
    int wake_checks = 0;
    int conversions_since_release = 0;
    bit awaiting_first_valid = 1'b0;
    time code_changed = 0;
    time valid_rose = 0;

    always @(en) begin
        onehot_checks++;
        if ((en & (en - 7'd1)) !== 7'd0)
            fail($sformatf("en %b is not one-hot", en));
    end

    always @(en or rst or cmpen or trk or code)
        if ($time > 0) begin
            edge_checks++;
            if ($time != last_fall && $time != last_pd_rise)
                fail("en, rst, cmpen, trk or code changed away from a falling CLKB edge");
        end

    always @(valid)
        if ($time > 0 && $time != last_rise && $time != last_pd_rise)
            fail("valid changed away from a rising CLKB edge");

    always @(code)
        code_changed = $time;

    // Compare each published code with the group states on its edge
    int         state_checks = 0;
    logic [6:0] state_at_fall = '0;

    always @(negedge clkb)
        state_at_fall = state;

    always @(code)
        if ($time > 0 && pd === 1'b0 && $time == last_fall) begin
            state_checks++;
            if (code[7:1] !== state_at_fall)
                fail($sformatf("code bits %b differ from the group states %b", code[7:1], state_at_fall));
        end

    always @(posedge valid) begin
        valid_rose = $time;
        valid_rises++;
        if ($time - code_changed < PERIOD / 2)
            fail("code changed less than half a period before valid rose");
        if (awaiting_first_valid) begin
            awaiting_first_valid = 1'b0;
            wake_checks++;
            if (conversions_since_release != 5)
                fail($sformatf("first valid after release came with conversion %0d, not 5",
                               conversions_since_release));
        end
    end

    always @(negedge valid)
        if (pd === 1'b0 && $time != last_pd_rise) begin
            valid_timing_checks++;
            if ($time - valid_rose != PERIOD)
                fail($sformatf("valid stayed high %0t ps", $time - valid_rose));
            if (code_changed > valid_rose - PERIOD / 2)
                fail("code changed while valid was high");
        end

    always @(posedge en[6])
        conversions_since_release++;

    always @(negedge pd) begin
        conversions_since_release = 0;
        awaiting_first_valid = 1'b1;
    end

    // Optional VCD of the sequencer (+vcd=FILE)
    // It opens on the sampling edge that starts the DC inputs and closes
    // after 20 whole frames, all of them converting.

    localparam int VCD_FRAMES = 20;

    string vcd_file;

    task automatic start_vcd();
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
            fork
                #(VCD_FRAMES * 12 * PERIOD) $dumpoff;
            join_none
        end
    endtask

    // Scenarios

    real dc_inputs [] = '{-0.6, 0.6 - LSB, -0.6 + 0.5 * LSB, 0.6 - 0.5 * LSB, 0.0, -0.5 * LSB, 0.5 * LSB,
                          -LSB, LSB, -0.3, 0.3, -0.45 + 0.25 * LSB, 0.15 - 0.75 * LSB, 0.5953125 - 1.5 * LSB,
                          -0.7, 0.7, 0.123456, -0.271828, 0.31415, -0.5};
    int  dc_frames [];
    int  stopped_checks = 0;

    task automatic pd_pulse(input int step, input int rise_slot, input int fall_slot, input int frames_after);
        run_to(step, 0);
        pd_rise_period = period_count;
        pd_rise_slot = rise_slot;
        pd_fall_period = fall_slot > rise_slot ? period_count : period_count + 1;
        pd_fall_slot = fall_slot;
        run_periods(12 * frames_after);
    endtask

    initial begin : scenarios
        int frame;

        $display("power-up with pd asserted and the clocks running");
        #500 raise_pd();
        #500;
        run_periods(24);

        $display("release of pd and wake-up");
        pd_rise_period = -1;
        pd_fall_period = period_count + 4;
        pd_fall_slot = 3;
        run_periods(12 * 8);

        $display("DC inputs");
        start_vcd();
        dc_frames = new[dc_inputs.size()];
        foreach (dc_inputs[i]) begin
            run_to(3, 3);
            vin = dc_inputs[i];
            dc_frames[i] = period_count / 12 + 1;
        end
        run_periods(24);
        foreach (dc_inputs[i]) begin
            frame = dc_frames[i];
            $display("  input %9.6f V  code %3d  expected %3d  %s", dc_inputs[i],
                     frame_flagged[frame] ? frame_code[frame] : -1, frame_code[frame],
                     frame_flagged[frame] ? "flagged" : "NOT FLAGGED");
            if (!frame_flagged[frame])
                fail($sformatf("no valid code for DC input %f V", dc_inputs[i]));
        end
        if (frame_code[dc_frames[0]] != 0 || frame_code[dc_frames[1]] != 255)
            fail("ideal codes of the full-scale ends are not 0 and 255");

        random_input = 1'b1;

        $display("CLKS held high, then held low");
        run_to(7, 0);
        clks_running = 1'b0;
        run_periods(36);
        run_to(0, 0);
        clks_running = 1'b1;
        run_to(2, 0);
        clks_running = 1'b0;
        clks = 1'b0;
        run_periods(30);
        run_to(6, 0);
        clks_running = 1'b1;
        run_periods(36);

        for (int step = 0; step < 12; step++) begin
            $display("pd edges in period %0d", step);
            run_to(step, 0);
            pd_rise_period = period_count;
            pd_rise_slot = step % 2 ? 5 : 1;
            pd_fall_period = period_count + 24;
            pd_fall_slot = step % 2 ? 3 : 7;
            run_periods(24 + 12 * 8);
        end

        $display("pd pulses shorter than one CLKB period");
        pd_pulse(1, 1, 3, 8);
        pd_pulse(9, 5, 7, 8);
        pd_pulse(5, 7, 1, 8);
        pd_pulse(10, 3, 5, 8);

        $display("pd with CLKB stopped high while valid is high");
        run_to(9, 7);
        #20000;
        stopped_checks++;
        if (valid !== 1'b1 || code === 8'd0)
            fail("valid was not high with a code before pd");
        raise_pd();
        #30000;
        stopped_checks++;
        expect_sleep("pd with CLKB stopped");
        run_periods(12);
        pd_fall_period = period_count + 2;
        pd_fall_slot = 5;
        run_periods(12 * 8);

        $display("pd with CLKB stopped low during a conversion, released before the restart");
        run_to(4, 3);
        #15000;
        raise_pd();
        #20000;
        stopped_checks++;
        expect_sleep("pd with CLKB stopped low");
        drop_pd();
        #500000;
        stopped_checks++;
        expect_sleep("pd released with the clocks stopped");
        run_periods(12 * 8);

        run_periods(24);

        // Confirm that every check ran
        $display("checks: %0d pattern, %0d one-hot, %0d edge, %0d valid timing, %0d wake, %0d stopped clock, %0d state",
                 pattern_checks, onehot_checks, edge_checks, valid_timing_checks, wake_checks, stopped_checks,
                 state_checks);
        if (pattern_checks == 0 || onehot_checks == 0 || edge_checks == 0 || valid_timing_checks == 0 ||
            state_checks == 0)
            fail("a monitor never ran");
        if (wake_checks != releases)
            fail($sformatf("%0d releases but %0d wake-up checks", releases, wake_checks));
        if (stopped_checks != 4)
            fail("a stopped-clock check did not run");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(64'd40_000_000);
        fail("watchdog expired");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
