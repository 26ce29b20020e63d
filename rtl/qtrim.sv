// qtrim: quadrature trim loop of alaquad_ctrl (REF domain).
//
// QTRIM[4:0] loads the Q tap buffer: a higher code delays Q. The detector gives
// VX - VXB > 0 when Q lags I by more than 90 degrees, and the clocked comparator QCMP = 1
// then: the code is too high. SAR, MSB first: set the bit under trial, wait T_WAIT REF cycles
// (>= 6, five detector time constants at the slow corner, design review D4), clock the
// comparator for T_CLK cycles (QCLK high) and read QCMP through a two-flop synchroniser at
// the end; QCMP = 1 clears the bit.
// Check (second review, case 2): the code one below and the code two above the result r
// (limited to 0..31) must decide low (0) and high (1); this is done before QHALF goes on
// (F3). Then QHALF (a half-LSB load) is tried at r and kept if the decision there is low.
// A result stuck at 0 or 31, or a check that fails, raises `fail` (qcal_fail) and leaves the
// mid code 16 with QHALF off: never a silent code.
`timescale 1ns / 1ps
module qtrim #(
    parameter int T_WAIT = 8,   // REF cycles from a code change to QCLK (>= 6)
    parameter int T_CLK  = 3    // QCLK high; QCMP read through 2 flops at its last cycle
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,     // pulse: run the trim
    input  logic       abort,     // lock lost: stop, keep the code
    input  logic       ovr_en,    // trim override (register)
    input  logic [4:0] ovr_code,
    input  logic       ovr_half,
    input  logic       qcmp,      // synchronised comparator output
    output logic [4:0] code,
    output logic       half,
    output logic       qclk,
    output logic       busy,
    output logic       done,      // pulse: trim finished (or failed)
    output logic       fail       // qcal_fail
);
    localparam int TW = $clog2(T_WAIT + T_CLK + 1);
    // phase of the trim: SAR bits, the two checks, the half-LSB trial
    typedef enum logic [2:0] {IDLE, SAR, CHK_LO, CHK_HI, HALF} state_t;
    state_t        st;
    logic [TW-1:0] t_q;
    logic [2:0]    bit_q;
    logic [4:0]    res_q;
    logic          d_lo;
    logic          decide;      // this cycle ends a decision
    logic [4:0]    hi_code;
    logic [4:0]    r;           // SAR decision: QCMP = 1 (Q late, code too high) clears the bit

    assign decide  = (t_q == TW'(T_WAIT + T_CLK - 1));
    assign r       = qcmp ? (code & ~(5'd1 << bit_q)) : code;
    assign hi_code = (res_q >= 5'd30) ? 5'd31 : res_q + 5'd2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st    <= IDLE;
            t_q   <= '0;
            bit_q <= 3'd4;
            res_q <= 5'd16;
            code  <= 5'd16;
            half  <= 1'b0;
            qclk  <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
            d_lo  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                fail <= 1'b0;
                qclk <= 1'b0;
                t_q  <= '0;
                if (ovr_en) begin
                    code <= ovr_code;
                    half <= ovr_half;
                    busy <= 1'b0;
                    done <= 1'b1;
                    st   <= IDLE;
                end else begin
                    bit_q <= 3'd4;
                    res_q <= 5'd0;
                    code  <= 5'd16;     // MSB trial
                    half  <= 1'b0;
                    busy  <= 1'b1;
                    st    <= SAR;
                end
            end else if (abort) begin
                qclk <= 1'b0;
                busy <= 1'b0;
                st   <= IDLE;
            end else if (st != IDLE) begin
                t_q  <= decide ? '0 : t_q + 1'b1;
                qclk <= (t_q >= TW'(T_WAIT - 1)) && !decide;
                if (decide) begin
                    case (st)
                        SAR: begin
                            res_q <= r;
                            if (bit_q != 3'd0) begin
                                bit_q <= bit_q - 3'd1;
                                code  <= r | (5'd1 << (bit_q - 3'd1));
                            end else if (r == 5'd0 || r == 5'd31) begin
                                // stuck at an end of the range: beyond the trim's reach
                                code <= 5'd16;
                                fail <= 1'b1;
                                busy <= 1'b0;
                                done <= 1'b1;
                                st   <= IDLE;
                            end else begin
                                code <= r - 5'd1;
                                st   <= CHK_LO;
                            end
                        end
                        CHK_LO: begin
                            d_lo <= qcmp;
                            code <= hi_code;
                            st   <= CHK_HI;
                        end
                        CHK_HI: begin
                            if (d_lo == 1'b0 && qcmp == 1'b1) begin
                                code <= res_q;
                                half <= 1'b1;
                                st   <= HALF;
                            end else begin
                                code <= 5'd16;
                                fail <= 1'b1;
                                busy <= 1'b0;
                                done <= 1'b1;
                                st   <= IDLE;
                            end
                        end
                        HALF: begin
                            half <= ~qcmp;
                            busy <= 1'b0;
                            done <= 1'b1;
                            st   <= IDLE;
                        end
                        default: st <= IDLE;
                    endcase
                end
            end
        end
endmodule
