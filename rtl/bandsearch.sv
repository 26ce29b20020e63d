// bandsearch: coarse band selection of alaquad_ctrl (REF domain).
//
// With VCTRL preset to mid-window and the pump off, a binary search over BAND[2:0], MSB
// first: each trial band waits T_STEP REF cycles (the ring and v2i settle), then FB is
// counted over N_COUNT REF cycles against N_COUNT (the count FB makes at the target). A
// count below target means the band is too slow, so its bit stays set. The search ends
// between bands k and k + 1; the one of the two not yet counted is counted too, and the
// nearer to target kept (design review D2).
// On a lock-wait timeout the sequencer asks for one band step the way the FB count shows;
// one step each way is allowed, then `fail` (band_fail). With the band override set, the
// override band is taken as it is and any step request fails.
`timescale 1ns / 1ps
module bandsearch #(
    parameter int W       = 10,   // width of the FB count (fbcount)
    parameter int T_STEP  = 15,   // 0.3 us at 50 MHz: settling after a band change
    parameter int N_COUNT = 128   // count window, REF cycles (resolution 0.8 %)
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,     // pulse: new search (clears the step history and fail)
    input  logic         step,      // pulse: step one band ...
    input  logic         step_up,   // ... up (1) or down (0)
    input  logic         ovr_en,    // band override (register)
    input  logic [2:0]   ovr_band,
    input  logic [W-1:0] fbcnt,     // fbcount.count
    output logic [2:0]   band,
    output logic         busy,
    output logic         done,      // pulse: search finished, `band` holds the choice
    output logic         fail       // band_fail: a step was asked for that is not allowed
);
    localparam int TW = $clog2(T_STEP + N_COUNT + 1);
    typedef enum logic [1:0] {IDLE, WAIT, COUNT} state_t;
    state_t        st;
    logic [TW-1:0] t_q;
    logic [1:0]    bit_q;       // SAR bit under trial: 2, 1, 0; 3 = the extra count
    logic [2:0]    last_b;      // last band counted ...
    logic [W-1:0]  last_c;      // ... and its count
    logic [W-1:0]  snap_q;
    logic          up_tried, dn_tried;
    logic [W-1:0]  cnt;
    logic [W-1:0]  d_new, d_old;
    logic [2:0]    r;           // SAR decision on the band just counted

    assign cnt   = fbcnt - snap_q;
    // a band too slow (count below target) keeps its bit
    assign r     = (cnt < W'(N_COUNT)) ? band : (band & ~(3'd1 << bit_q));
    // distances to target of the band just counted and of the one counted before
    assign d_new = (cnt >= W'(N_COUNT)) ? cnt - W'(N_COUNT) : W'(N_COUNT) - cnt;
    assign d_old = (last_c >= W'(N_COUNT)) ? last_c - W'(N_COUNT) : W'(N_COUNT) - last_c;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st       <= IDLE;
            t_q      <= '0;
            bit_q    <= 2'd2;
            last_b   <= 3'd0;
            last_c   <= '0;
            snap_q   <= '0;
            band     <= 3'd4;
            busy     <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
            up_tried <= 1'b0;
            dn_tried <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                fail     <= 1'b0;
                up_tried <= 1'b0;
                dn_tried <= 1'b0;
                if (ovr_en) begin
                    band <= ovr_band;
                    busy <= 1'b0;
                    done <= 1'b1;
                    st   <= IDLE;
                end else begin
                    band  <= 3'd4;      // MSB trial
                    bit_q <= 2'd2;
                    busy  <= 1'b1;
                    t_q   <= '0;
                    st    <= WAIT;
                end
            end else if (step && !busy) begin
                if (ovr_en) fail <= 1'b1;
                else if (step_up) begin
                    if (up_tried || band == 3'd7) fail <= 1'b1;
                    else begin
                        band     <= band + 3'd1;
                        up_tried <= 1'b1;
                    end
                end else begin
                    if (dn_tried || band == 3'd0) fail <= 1'b1;
                    else begin
                        band     <= band - 3'd1;
                        dn_tried <= 1'b1;
                    end
                end
            end else begin
                case (st)
                    WAIT: begin
                        t_q <= t_q + 1'b1;
                        if (t_q == TW'(T_STEP - 1)) begin
                            t_q    <= '0;
                            snap_q <= fbcnt;
                            st     <= COUNT;
                        end
                    end
                    COUNT: begin
                        t_q <= t_q + 1'b1;
                        if (t_q == TW'(N_COUNT - 1)) begin
                            t_q    <= '0;
                            last_b <= band;
                            last_c <= cnt;
                            if (bit_q != 2'd3) begin
                                if (bit_q != 2'd0) begin
                                    bit_q <= bit_q - 2'd1;
                                    band  <= r | (3'd1 << (bit_q - 2'd1));
                                    st    <= WAIT;
                                end else if (band == r && r != 3'd7) begin
                                    // k = r was counted last: count k + 1 as well
                                    bit_q <= 2'd3;
                                    band  <= r + 3'd1;
                                    st    <= WAIT;
                                end else if (band != r) begin
                                    // k + 1 was counted last: count k as well
                                    bit_q <= 2'd3;
                                    band  <= r;
                                    st    <= WAIT;
                                end else begin
                                    // k = 7, nothing above it
                                    busy <= 1'b0;
                                    done <= 1'b1;
                                    st   <= IDLE;
                                end
                            end else begin
                                // the extra count: keep the nearer of the two (ties: lower band)
                                if (d_old < d_new || (d_old == d_new && last_b < band))
                                    band <= last_b;
                                busy <= 1'b0;
                                done <= 1'b1;
                                st   <= IDLE;
                            end
                        end
                    end
                    default: ;
                endcase
            end
        end
endmodule
