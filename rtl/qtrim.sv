// qtrim: quadrature trim loop of alaquad_ctrl (REF domain).
//
// The I and Q tap buffers are identical, each with a 5-bit binary load trim (a higher code delays
// its pair) and a half-unit load; the two banks together are the trim (design review B3). One
// signed code k (6 bits, -32..31) sets both, one unit of I-Q spacing a step, the ends clamped:
//     QTRIM = clamp(16 + ((k + 1) >>> 1), 0, 31)   (16 + ceil(k/2))
//     ITRIM = clamp(16 - (k >>> 1), 0, 31)         (16 - floor(k/2))
// so QTRIM - ITRIM = k within the clamps: a higher k delays Q against I. k = 0 is the mid code
// 16 on both banks. QHALF goes on Q only; I's half unit is tied off in the top.
// The detector gives VX - VXB > 0 when Q lags I by more than 90 degrees, and the clocked
// comparator QCMP = 1 then: k is too high. SAR over c = k + 32 (0..63), MSB first, from c = 32
// (k = 0) with bit 5 on trial: set k, wait T_WAIT REF cycles (>= 6, five detector time constants
// at the slow corner, design review D4), clock the comparator for T_CLK cycles (QCLK high) and
// read QCMP through a two-flop synchroniser at the end; QCMP = 1 clears the bit on trial.
// Six decisions give the result r; r = -32 or +31 (pinned at an end) raises `fail`.
// Check (second review, case 2): k = r - 1 and then k = min(r + 2, 31) must decide low (0) and
// high (1), before QHALF goes on (F3). Then QHALF is tried at r and kept if the decision there is
// low. Nine decisions in all. A pinned result or a failed check raises `fail` (qcal_fail) and
// leaves k = 0 (mid code on both banks) with QHALF off: never a silent code.
// The override (register) sets k and QHALF directly.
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
    input  logic [5:0] ovr_k,     // override k, two's complement
    input  logic       ovr_half,
    input  logic       qcmp,      // synchronised comparator output
    output logic [5:0] k,         // the signed code in use, two's complement
    output logic [4:0] qcode,     // Q bank (QTRIM)
    output logic [4:0] icode,     // I bank (ITRIM)
    output logic       half,      // QHALF
    output logic       qclk,
    output logic       busy,
    output logic       done,      // pulse: trim finished (or failed)
    output logic       fail       // qcal_fail
);
    localparam int TW = $clog2(T_WAIT + T_CLK + 1);
    localparam logic [5:0] C_MID = 6'd32;      // c of k = 0

    // the banks' codes of a signed k, ends clamped
    function automatic logic [4:0] q_of(input logic [5:0] kk);
        logic signed [7:0] v;
        v = 8'sd16 + (($signed({{2{kk[5]}}, kk}) + 8'sd1) >>> 1);
        if (v > 8'sd31) return 5'd31;
        else if (v < 8'sd0) return 5'd0;
        else return v[4:0];
    endfunction

    function automatic logic [4:0] i_of(input logic [5:0] kk);
        logic signed [7:0] v;
        v = 8'sd16 - ($signed({{2{kk[5]}}, kk}) >>> 1);
        if (v > 8'sd31) return 5'd31;
        else if (v < 8'sd0) return 5'd0;
        else return v[4:0];
    endfunction

    // phase of the trim: SAR bits, the two checks, the half-unit trial
    typedef enum logic [2:0] {IDLE, SAR, CHK_LO, CHK_HI, HALF} state_t;
    state_t        st;
    logic [TW-1:0] t_q;
    logic [2:0]    bit_q;       // bit of c on trial
    logic [5:0]    c_q;         // c = k + 32 of the code in use (k with its sign bit inverted)
    logic [5:0]    res_q;       // c of the SAR's result r
    logic          d_lo;
    logic          decide;      // this cycle ends a decision
    logic [5:0]    hi_c;        // c of min(r + 2, 31)
    logic [5:0]    rc;          // SAR decision: QCMP = 1 (Q late, k too high) clears the bit
    logic [5:0]    c_nx;        // c of the code from the next cycle on
    logic          c_ld;        // load c_nx

    assign decide = (t_q == TW'(T_WAIT + T_CLK - 1));
    assign rc     = qcmp ? (c_q & ~(6'd1 << bit_q)) : c_q;
    assign hi_c   = (res_q >= 6'd61) ? 6'd63 : res_q + 6'd2;
    assign k      = c_q ^ 6'b100000;

    // the next code, for the code register and for the banks' registered codes
    always_comb begin
        c_nx = c_q;
        c_ld = 1'b0;
        if (start) begin
            c_ld = 1'b1;
            c_nx = ovr_en ? (ovr_k ^ 6'b100000) : C_MID;    // override, or the MSB trial
        end else if (!abort && st != IDLE && decide) begin
            c_ld = 1'b1;
            case (st)
                SAR:
                    if (bit_q != 3'd0) c_nx = rc | (6'd1 << (bit_q - 3'd1));
                    else if (rc == 6'd0 || rc == 6'd63) c_nx = C_MID;    // pinned at an end
                    else c_nx = rc - 6'd1;                              // check r - 1
                CHK_LO: c_nx = hi_c;                                    // check min(r + 2, 31)
                CHK_HI:
                    if (d_lo == 1'b0 && qcmp == 1'b1) c_nx = res_q;     // HALF trial at r
                    else c_nx = C_MID;
                default: c_nx = c_q;                                    // HALF: k stays
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            c_q   <= C_MID;
            qcode <= 5'd16;
            icode <= 5'd16;
        end else if (c_ld) begin
            c_q   <= c_nx;
            qcode <= q_of(c_nx ^ 6'b100000);
            icode <= i_of(c_nx ^ 6'b100000);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st    <= IDLE;
            t_q   <= '0;
            bit_q <= 3'd5;
            res_q <= C_MID;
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
                    half <= ovr_half;
                    busy <= 1'b0;
                    done <= 1'b1;
                    st   <= IDLE;
                end else begin
                    bit_q <= 3'd5;
                    res_q <= 6'd0;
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
                            res_q <= rc;
                            if (bit_q != 3'd0) begin
                                bit_q <= bit_q - 3'd1;
                            end else if (rc == 6'd0 || rc == 6'd63) begin
                                // r = -32 or +31: pinned at an end, beyond the trim's reach
                                fail <= 1'b1;
                                busy <= 1'b0;
                                done <= 1'b1;
                                st   <= IDLE;
                            end else begin
                                st <= CHK_LO;
                            end
                        end
                        CHK_LO: begin
                            d_lo <= qcmp;
                            st   <= CHK_HI;
                        end
                        CHK_HI: begin
                            if (d_lo == 1'b0 && qcmp == 1'b1) begin
                                half <= 1'b1;
                                st   <= HALF;
                            end else begin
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
