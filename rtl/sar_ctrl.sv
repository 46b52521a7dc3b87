// =============================================================================
// sar_ctrl.sv  SAR conversion control with error correction
// =============================================================================

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       pd,
    // OUTN is not taken: the NOR SR latch gives complementary outputs, and
    // DN from ~cmp_p switches exactly one side even on an undecided latch.
    input  logic       cmp_p,
    output logic       track,
    output logic       cmpclk,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       valid
);

    // -------------------------------------------------------------------------
    // Release synchroniser and bootstrap cycle
    // -------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       boot_done;
    logic       running;
    logic [3:0] cycle;
    logic [3:0] cycle_next;

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            release_sync <= 2'b00;
            boot_done    <= 1'b0;
            running      <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            boot_done    <= release_sync[1];
            running      <= boot_done;
        end

    // -------------------------------------------------------------------------
    // Frame counter
    // -------------------------------------------------------------------------

    assign cycle_next = running ? cycle + 4'd1 : 4'd0;

    always_ff @(posedge clk or posedge pd)
        if (pd)
            cycle <= 4'd0;
        else
            cycle <= cycle_next;

    // -------------------------------------------------------------------------
    // Track phase
    // -------------------------------------------------------------------------

    // TRACK rises on the clock edge that opens cycle 0 and falls on the
    // falling edge in cycle 3. The two flops never toggle on the same edge,
    // so the AND cannot glitch.
    logic track_open;
    logic track_close;

    always_ff @(posedge clk or posedge pd)
        if (pd)
            track_open <= 1'b0;
        else
            track_open <= boot_done && cycle_next <= 4'd3;

    always_ff @(negedge clk or posedge pd)
        if (pd)
            track_close <= 1'b0;
        else
            track_close <= running && cycle == 4'd3;

    assign track = track_open & ~track_close;

    // -------------------------------------------------------------------------
    // Comparator clock gate
    // -------------------------------------------------------------------------

    // Enable is captured while clk is low for comparisons in cycles 4 to 14.
    logic gate_request;
    logic gate_enable;

    assign gate_request = running && cycle >= 4'd3 && cycle <= 4'd13;

    // Blocking assignments, because Verilator runs a latch as combinational
    // logic and warns on a non-blocking one.
    always_latch
        if (pd)
            gate_enable = 1'b0;
        else if (!clk)
            gate_enable = gate_request;

    assign cmpclk = clk & gate_enable;

    // -------------------------------------------------------------------------
    // Decisions and bottom-plate switching
    // -------------------------------------------------------------------------

    // Decisions are taken on the falling edge that ends each evaluate half.
    // The SR latch holds cmp_p through the comparator reset, so the sample
    // needs no extra margin. Decision k lands in dp/dn bit k-1.
    logic last_decision;

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            dp            <= '0;
            dn            <= '0;
            last_decision <= 1'b0;
        end else if (running) begin
            if (cycle >= 4'd4 && cycle <= 4'd13) begin
                dp[cycle - 4'd4] <= cmp_p;
                dn[cycle - 4'd4] <= ~cmp_p;
            end else if (cycle == 4'd14) begin
                last_decision <= cmp_p;
            end else if (cycle == 4'd15) begin
                dp <= '0;
                dn <= '0;
            end
        end

    // -------------------------------------------------------------------------
    // Error correction
    // -------------------------------------------------------------------------

    logic [9:0] code;

    assign code = (dp[0] ? 10'd418 : 10'd0)
                + (dp[1] ? 10'd294 : 10'd0)
                + (dp[2] ? 10'd152 : 10'd0)
                + (dp[3] ? 10'd80  : 10'd0)
                + (dp[4] ? 10'd40  : 10'd0)
                + (dp[5] ? 10'd16  : 10'd0)
                + (dp[6] ? 10'd12  : 10'd0)
                + (dp[7] ? 10'd6   : 10'd0)
                + (dp[8] ? 10'd2   : 10'd0)
                + (dp[9] ? 10'd2   : 10'd0)
                + (last_decision ? 10'd1 : 10'd0);

    // -------------------------------------------------------------------------
    // Output register
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            dout  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= running && cycle_next == 4'd15;
            if (running && cycle_next == 4'd15)
                dout <= code;
        end

endmodule
