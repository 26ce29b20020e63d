// seq: start-up sequencer of alaquad_ctrl (REF domain).
//
// OFF (enable = 0: PD) -> BIAS (PRESET, SETTLE, pump off; T_BIAS) -> SEARCH (band search,
// PRESET on, pump off) -> LOCKWAIT (PRESET off, pump on; T_LOCK timeout) -> TRIM (quadrature
// trim) -> RUN. A lock-wait timeout steps the band the way the last FB window shows (below
// target, or on target with VCTRL high: up) through PRESTEP (PRESET on, pump off, T_STEP)
// and waits again; a step that is not allowed ends in FAIL (band_fail, VCTRL preset, pump
// off) until a restart. Lock lost in TRIM or RUN, a register restart, or REF returning after
// a loss all restart at SEARCH.
`timescale 1ns / 1ps
module seq #(
    parameter int W      = 10,
    parameter int T_BIAS = 100,   // 2 us at 50 MHz: bias and v2i settle (SETTLE on)
    parameter int T_STEP = 15,    // 0.3 us: VCTRL re-preset after a band step
    parameter int T_LOCK = 500    // 10 us: lock-wait timeout
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              restart,     // pulse: register restart or N written
    input  logic              retrim,      // pulse: register retrim (in RUN)
    input  logic              ref_back,    // pulse: REF returned after a loss
    input  logic              hi,          // synchronised vwin output
    // band search
    output logic              bs_start,
    output logic              bs_step,
    output logic              bs_step_up,
    input  logic              bs_done,
    input  logic              bs_fail,
    // lock detector
    input  logic              locked,
    input  logic              lost,
    input  logic signed [W:0] err,
    // quadrature trim
    output logic              qt_start,
    output logic              qt_abort,
    input  logic              qt_done,
    // to the analog top
    output logic              pd,
    output logic              preset,
    output logic              settle,
    output logic              en,
    output logic              lol_set,     // pulse: loss of lock
    output logic [3:0]        state
);
    typedef enum logic [3:0] {
        OFF      = 4'd0,
        BIAS     = 4'd1,
        SEARCH   = 4'd2,
        LOCKWAIT = 4'd3,
        PRESTEP  = 4'd4,
        TRIM     = 4'd5,
        RUN      = 4'd6,
        FAIL     = 4'd7
    } state_t;
    state_t st;
    localparam int TW = $clog2(T_LOCK + T_BIAS + 1);
    logic [TW-1:0] t_q;

    assign state  = st;
    assign pd     = (st == OFF);
    assign settle = (st == OFF) || (st == BIAS);
    assign en     = (st == LOCKWAIT) || (st == TRIM) || (st == RUN);
    assign preset = !en;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st         <= OFF;
            t_q        <= '0;
            bs_start   <= 1'b0;
            bs_step    <= 1'b0;
            bs_step_up <= 1'b0;
            qt_start   <= 1'b0;
            qt_abort   <= 1'b0;
            lol_set    <= 1'b0;
        end else begin
            bs_start <= 1'b0;
            bs_step  <= 1'b0;
            qt_start <= 1'b0;
            qt_abort <= 1'b0;
            lol_set  <= 1'b0;
            t_q      <= t_q + 1'b1;
            if (!enable) begin
                st <= OFF;
                if (st == TRIM) qt_abort <= 1'b1;
            end else if ((restart || ref_back) && st != OFF && st != BIAS) begin
                if (st == TRIM) qt_abort <= 1'b1;
                if (ref_back) lol_set <= 1'b1;
                bs_start <= 1'b1;
                st       <= SEARCH;
            end else begin
                case (st)
                    OFF: begin
                        t_q <= '0;
                        st  <= BIAS;
                    end
                    BIAS:
                        if (t_q == TW'(T_BIAS - 1)) begin
                            bs_start <= 1'b1;
                            st       <= SEARCH;
                        end
                    SEARCH:
                        if (bs_done) begin
                            t_q <= '0;
                            st  <= LOCKWAIT;
                        end
                    LOCKWAIT:
                        if (locked) begin
                            qt_start <= 1'b1;
                            st       <= TRIM;
                        end else if (t_q == TW'(T_LOCK - 1)) begin
                            bs_step    <= 1'b1;
                            bs_step_up <= err[W] || (err == '0 && hi);
                            t_q        <= '0;
                            st         <= PRESTEP;
                        end
                    PRESTEP:
                        if (bs_fail) st <= FAIL;
                        else if (t_q == TW'(T_STEP - 1)) begin
                            t_q <= '0;
                            st  <= LOCKWAIT;
                        end
                    TRIM:
                        if (lost) begin
                            qt_abort <= 1'b1;
                            lol_set  <= 1'b1;
                            bs_start <= 1'b1;
                            st       <= SEARCH;
                        end else if (qt_done) st <= RUN;
                    RUN:
                        if (lost) begin
                            lol_set  <= 1'b1;
                            bs_start <= 1'b1;
                            st       <= SEARCH;
                        end else if (retrim) begin
                            qt_start <= 1'b1;
                            st       <= TRIM;
                        end
                    default: ;   // FAIL: held until a restart
                endcase
            end
        end
endmodule
