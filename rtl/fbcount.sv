// fbcount: FB edge counter and REF watchdog, the FB clock domain of alaquad_ctrl.
//
// A Gray-coded counter clocked by FB; REF samples it through two-flop synchronisers and
// turns it back into binary, so a sample caught mid-edge is the old or the new count, never
// a mix. Users take differences of `count` over a window (wraps modulo 2^W).
// Watchdog: REF toggles `ref_tog` every REF_DIV cycles; FB samples it through two flops and
// counts FB cycles without a change. WD_LIMIT cycles without one raise ref_lost (REF has
// stopped); REF_BACK changes seen again clear it, late enough that the REF domain, clocked
// again, sees ref_lost high before it falls.
`timescale 1ns / 1ps
module fbcount #(
    parameter int W        = 10,  // 154 MHz FB over 128 REF cycles = 394 counts < 2^10
    parameter int REF_DIV  = 4,   // REF toggle level 4 cycles (80 ns) > slowest FB period (50 ns)
    parameter int WD_LIMIT = 32,  // > FB cycles per toggle level at 154 MHz (12.3), with margin
    parameter int REF_BACK = 4    // toggle changes seen before ref_lost clears (>= 320 ns)
) (
    input  logic         ref_clk,
    input  logic         ref_rst_n,  // REF domain reset (async assert, sync release)
    input  logic         fb,
    input  logic         fb_rst_n,   // FB domain reset (async assert, sync release on FB)
    output logic [W-1:0] count,      // REF domain: FB edges seen, binary, wrapping
    output logic         ref_lost    // FB domain: REF stopped
);
    // ---- FB domain: Gray counter ----
    logic [W-1:0] bin_q, gray_q;
    logic [W-1:0] bin_nx;
    assign bin_nx = bin_q + 1'b1;
    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            bin_q  <= '0;
            gray_q <= '0;
        end else begin
            bin_q  <= bin_nx;
            gray_q <= bin_nx ^ (bin_nx >> 1);
        end

    // ---- REF domain: two-flop synchroniser, Gray to binary ----
    logic [W-1:0] g_s1, g_s2, g_bin;
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            g_s1 <= '0;
            g_s2 <= '0;
        end else begin
            g_s1 <= gray_q;
            g_s2 <= g_s1;
        end
    always_comb begin
        g_bin[W-1] = g_s2[W-1];
        for (int i = W - 2; i >= 0; i--) g_bin[i] = g_bin[i+1] ^ g_s2[i];
    end
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) count <= '0;
        else count <= g_bin;

    // ---- REF domain: slow toggle for the watchdog ----
    localparam int DW = (REF_DIV > 1) ? $clog2(REF_DIV) : 1;
    logic [DW-1:0] div_q;
    logic          ref_tog;
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            div_q   <= '0;
            ref_tog <= 1'b0;
        end else if (div_q == DW'(REF_DIV - 1)) begin
            div_q   <= '0;
            ref_tog <= ~ref_tog;
        end else begin
            div_q <= div_q + 1'b1;
        end

    // ---- FB domain: watchdog ----
    localparam int CW = $clog2(WD_LIMIT + 1);
    localparam int BW = $clog2(REF_BACK + 1);
    logic          t_s1, t_s2, t_s3;
    logic [CW-1:0] idle_q;
    logic [BW-1:0] back_q;
    logic          change;
    assign change = t_s2 ^ t_s3;
    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            t_s1     <= 1'b0;
            t_s2     <= 1'b0;
            t_s3     <= 1'b0;
            idle_q   <= '0;
            back_q   <= '0;
            ref_lost <= 1'b0;
        end else begin
            t_s1 <= ref_tog;
            t_s2 <= t_s1;
            t_s3 <= t_s2;
            if (change) idle_q <= '0;
            else if (idle_q != CW'(WD_LIMIT)) idle_q <= idle_q + 1'b1;
            if (!ref_lost) begin
                back_q <= '0;
                if (!change && idle_q == CW'(WD_LIMIT - 1)) ref_lost <= 1'b1;
            end else if (change) begin
                if (back_q == BW'(REF_BACK - 1)) ref_lost <= 1'b0;
                back_q <= back_q + 1'b1;
            end
        end
endmodule
