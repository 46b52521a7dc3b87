// =============================================================================
// sar_ctrl_tb.sv  self-checking bench and reset test of sar_ctrl
// =============================================================================

`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real PERIOD        = 31.25;
    localparam real COMMON_MODE   = 0.4;
    localparam real COMPARE_DELAY = 2.0;
    localparam int  JUMPS         = 10;
    localparam int  MAX_FRAMES    = 4096;
    localparam int  REPORT_LIMIT  = 20;

    // Reset points: a grid of eighth cycles over one frame, then the instants
    // at which the comparator's output moves in each of the eleven decisions
    localparam int  GRID_POINTS   = 128;
    localparam int  RESET_POINTS  = GRID_POINTS + 11;

    // A frame after release must end within this many cycles, and the whole
    // run within the cycles of every frame and reset point with room to spare.
    localparam int  FRAME_TIMEOUT = 48;
    localparam int  POINT_CYCLES  = 16 + 8 + 2 * FRAME_TIMEOUT;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       pd;
    logic       cmp_p = 1'b0;
    logic       track;
    logic       cmpclk;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:0] dout;
    logic       valid;

    sar_ctrl dut (
        .clk    (clk),
        .pd     (pd),
        .cmp_p  (cmp_p),
        .track  (track),
        .cmpclk (cmpclk),
        .dp     (dp),
        .dn     (dn),
        .dout   (dout),
        .valid  (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Stimulus and DAC steps
    // -------------------------------------------------------------------------

    real stimulus_v [MAX_FRAMES];
    int  stimulus_code [MAX_FRAMES];
    int  stimulus_word [MAX_FRAMES];
    int  frame_count;
    real step_p [JUMPS];
    real step_n [JUMPS];

    task automatic read_files;
        string name;
        int    file;
        int    fields;

        if (!$value$plusargs("steps=%s", name))
            $fatal(1, "no +steps=FILE");
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", name);
        for (int k = 0; k < JUMPS; k++) begin
            fields = $fscanf(file, "%f %f", step_p[k], step_n[k]);
            if (fields != 2)
                $fatal(1, "%s: step %0d unreadable", name, k + 1);
        end
        $fclose(file);

        if (!$value$plusargs("stimulus=%s", name))
            $fatal(1, "no +stimulus=FILE");
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", name);
        fields = $fscanf(file, "%d", frame_count);
        if (fields != 1 || frame_count < 1 || frame_count > MAX_FRAMES)
            $fatal(1, "%s: bad frame count", name);
        for (int i = 0; i < frame_count; i++) begin
            fields = $fscanf(file, "%f %d %d", stimulus_v[i], stimulus_code[i],
                             stimulus_word[i]);
            if (fields != 3)
                $fatal(1, "%s: frame %0d unreadable", name, i);
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Behavioural DAC and comparator
    // -------------------------------------------------------------------------

    // Each frame takes the next stimulus entry when TRACK rises, and the top
    // plates hold the input from TRACK's fall.
    int  next_entry = 0;
    int  entry;
    real input_v = 0.0;
    real held_p;
    real held_n;

    always @(posedge track) begin
        entry      = next_entry % frame_count;
        input_v    = stimulus_v[entry];
        next_entry = next_entry + 1;
    end

    always @(negedge track) begin
        held_p = COMMON_MODE + input_v / 2;
        held_n = COMMON_MODE - input_v / 2;
    end

    function automatic real top_p;
        real level = held_p;
        for (int k = 0; k < JUMPS; k++)
            if (dp[k])
                level = level - step_p[k];
        return level;
    endfunction

    function automatic real top_n;
        real level = held_n;
        for (int k = 0; k < JUMPS; k++)
            if (dn[k])
                level = level - step_n[k];
        return level;
    endfunction

    // The SR latch keeps the decision until the next evaluation.
    always @(posedge cmpclk)
        cmp_p <= #(COMPARE_DELAY) top_p() > top_n();

    // -------------------------------------------------------------------------
    // Frame checks
    // -------------------------------------------------------------------------

    int  failures       = 0;
    int  frames_checked = 0;
    int  pending [$];
    int  evaluations    = 0;
    real valid_rise     = -1.0;
    real last_valid     = -1.0;
    bit  steady         = 1'b0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    always @(negedge track)
        if (!pd) begin
            pending.push_back(entry);
            evaluations = 0;
        end

    always @(posedge cmpclk)
        evaluations = evaluations + 1;

    always @(posedge valid) begin
        valid_rise = $realtime;
        if (pending.size() == 0)
            fail("VALID without a sampled frame");
        else begin
            int index;
            index = pending.pop_front();
            if (dout !== 10'(stimulus_code[index]))
                fail($sformatf("input %0.6f V: DOUT %0d, model %0d", stimulus_v[index],
                               dout, stimulus_code[index]));
            if (dp !== 10'(stimulus_word[index]))
                fail($sformatf("input %0.6f V: decisions %b, model %b",
                               stimulus_v[index], dp, 10'(stimulus_word[index])));
            if (evaluations != 11)
                fail($sformatf("%0d comparator evaluations in a frame", evaluations));
            frames_checked = frames_checked + 1;
        end
        if (steady && last_valid >= 0.0 && $realtime - last_valid != 16 * PERIOD)
            fail($sformatf("VALID %0.3f ns after the previous one", $realtime - last_valid));
        last_valid = $realtime;
    end

    always @(negedge valid)
        if (!pd && $realtime - valid_rise != PERIOD)
            fail($sformatf("VALID high for %0.3f ns", $realtime - valid_rise));

    always @(dout)
        if (!pd) begin
            #0.001;
            if (!(valid === 1'b1 && $realtime - valid_rise < 0.002))
                fail("DOUT moved without VALID");
        end

    always @(posedge clk)
        if ((dp & dn) != 10'd0)
            fail($sformatf("DP %b and DN %b both switch a weight", dp, dn));

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    // Outputs are watched from the first PD assertion on, 1 ps after every
    // change and at both clock edges, so that an output stuck at x is seen
    // too. The delay lets the nonblocking updates of one edge land first.
    int  reset_unknown = 0;
    bit  watching      = 1'b0;

    wire [32:0] outputs = {track, cmpclk, dp, dn, dout, valid};

    task automatic look;
        if (watching && $isunknown(outputs)) begin
            reset_unknown = reset_unknown + 1;
            if (reset_unknown <= REPORT_LIMIT)
                $display("UNKNOWN at %0.3f ns: PD %b, outputs %b", $realtime, pd, outputs);
        end
    endtask

    always @(track, cmpclk, dp, dn, dout, valid, pd)
        #0.001 look();

    always @(clk)
        #0.001 look();

    // Every output is low in power-down.
    always @(posedge clk)
        #0.001 if (pd && outputs !== 33'd0)
            fail($sformatf("outputs %b in power-down", outputs));

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int  reset_points = 0;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Waits for VALID, at most the given number of cycles; false on time-out.
    task automatic wait_valid(input int limit, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < limit && !seen; cycle++) begin
            @(posedge clk);
            #1 seen = valid;
        end
    endtask

    task automatic power_down_at(input real offset, input int point);
        bit seen;

        fork : frame_start
            @(posedge track) disable frame_start;
            begin
                wait_cycles(FRAME_TIMEOUT);
                fail($sformatf("reset point %0d: no frame started", point));
                disable frame_start;
            end
        join

        #(offset) pd = 1'b1;
        steady = 1'b0;
        pending.delete();
        #0.001 if (outputs !== 33'd0)
            fail($sformatf("reset point %0d: outputs %b right after PD", point, outputs));

        // Release after two to five cycles, at a phase that walks the clock
        wait_cycles(2 + point % 4);
        #((point * 5 % 16) * PERIOD / 16) pd = 1'b0;

        // The first two frames after release must convert and be checked.
        for (int frame = 0; frame < 2; frame++) begin
            wait_valid(FRAME_TIMEOUT, seen);
            if (!seen)
                fail($sformatf("reset point %0d: no VALID after release", point));
            steady = 1'b1;
        end
        reset_points = reset_points + 1;
    endtask

    int  sweep_checked = 0;

    initial begin
        bit seen;

        read_files();

        // PD from the first nanosecond, so the async reset sees a rising edge
        #1 pd = 1'b1;
        #0.001 watching = 1'b1;
        #(3 * PERIOD + 7.0) pd = 1'b0;

        // Sweep of every entry without power-down
        steady = 1'b1;
        wait_valid(FRAME_TIMEOUT, seen);
        if (!seen)
            fail("no VALID after the first release");
        for (int frame = 1; frame < frame_count && seen; frame++)
            wait_valid(17, seen);
        sweep_checked = frames_checked;
        if (sweep_checked != frame_count)
            fail($sformatf("sweep checked %0d of %0d frames", sweep_checked, frame_count));

        // Reset test
        for (int point = 0; point < GRID_POINTS; point++)
            power_down_at(point * PERIOD / 8, point);
        for (int decision = 0; decision < 11; decision++)
            power_down_at((4 + decision) * PERIOD + COMPARE_DELAY, GRID_POINTS + decision);

        // A last look with every output settled
        wait_cycles(4);
        look();
        report();
    end

    initial begin
        wait (frame_count > 0);
        wait_cycles(frame_count * 17 + RESET_POINTS * POINT_CYCLES + 64);
        fail("the run did not end in its cycle budget");
        report();
    end

    task automatic report;
        $display("frames = %0d", frames_checked);
        $display("sweep_frames = %0d", sweep_checked);
        $display("reset_points = %0d", reset_points);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    endtask

endmodule
