// lockdet: lock and loss-of-lock detector of alaquad_ctrl (REF domain).
//
// While enabled (loop closed), FB edges are counted over back-to-back windows of WIN REF
// cycles. NWIN consecutive windows with |count - WIN| <= tol and VCTRL inside the window
// (HI = LO = 0 throughout) set `locked`. Once locked, a window off by more than tol + 1, or
// HI or LO at any cycle, clears it and pulses `lost`. `err` is the last window's count minus
// WIN (signed), which the sequencer reads to step the band on a lock-wait timeout.
`timescale 1ns / 1ps
module lockdet #(
    parameter int W    = 10,  // width of the FB count (fbcount)
    parameter int WIN  = 64,  // window, REF cycles: FB counts WIN when locked
    parameter int NWIN = 4    // good windows in a row to declare lock
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                en,      // loop closed
    input  logic [W-1:0]        fbcnt,   // fbcount.count
    input  logic                hi,      // synchronised vwin outputs
    input  logic                lo,
    input  logic [2:0]          tol,     // lock window register, 1..4 counts
    output logic                locked,
    output logic                lost,    // one-cycle pulse: lock lost
    output logic signed [W:0]   err,     // last window's count - WIN
    output logic                err_valid
);
    localparam int TW = $clog2(WIN);
    localparam int NW = $clog2(NWIN + 1);
    logic [TW-1:0] t_q;
    logic [W-1:0]  snap_q;
    logic [NW-1:0] good_q;
    logic          out_q;                // HI or LO seen in this window
    logic [W-1:0]  diff;
    logic signed [W:0] e;
    logic [W:0]    mag;
    logic          win_end;

    assign win_end = (t_q == TW'(WIN - 1));
    assign diff    = fbcnt - snap_q;
    assign e       = $signed({1'b0, diff}) - (W + 1)'(WIN);
    assign mag     = e[W] ? (W + 1)'(-e) : (W + 1)'(e);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            t_q       <= '0;
            snap_q    <= '0;
            good_q    <= '0;
            out_q     <= 1'b0;
            locked    <= 1'b0;
            lost      <= 1'b0;
            err       <= '0;
            err_valid <= 1'b0;
        end else if (!en) begin
            t_q       <= '0;
            snap_q    <= fbcnt;
            good_q    <= '0;
            out_q     <= 1'b0;
            locked    <= 1'b0;
            lost      <= 1'b0;
            err_valid <= 1'b0;
        end else begin
            lost <= 1'b0;
            t_q  <= win_end ? '0 : t_q + 1'b1;
            if (win_end) begin
                snap_q    <= fbcnt;
                out_q     <= 1'b0;
                err       <= e;
                err_valid <= 1'b1;
            end else if (hi || lo) begin
                out_q <= 1'b1;
            end
            if (locked) begin
                if (hi || lo || (win_end && mag > (W + 1)'(tol) + 1'b1)) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    good_q <= '0;
                end
            end else if (win_end) begin
                if (mag <= (W + 1)'(tol) && !out_q && !hi && !lo) begin
                    if (good_q == NW'(NWIN - 1)) locked <= 1'b1;
                    else good_q <= good_q + 1'b1;
                end else begin
                    good_q <= '0;
                end
            end
        end
endmodule
