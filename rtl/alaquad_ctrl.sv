// alaquad_ctrl: control logic of the Alaquad PLL (top), clocked by REF.
//
// Sequencer, band search, lock and loss-of-lock detection, quadrature trim, registers, and
// the FB-domain counter with the REF watchdog. rst_n asserts asynchronously and releases
// synchronously (two flops on REF, two on FB). HI, LO and QCMP pass two-flop synchronisers.
// ICP follows the band through the fixed pump table (pump_table.svh), plus the register's
// trim, or the register's override. While REF is lost (FB-domain watchdog) EN and locked
// drop at once, without a REF edge; REF's return restarts the band search.
// The quadrature trim's signed code k sets both tap buffers' banks: QTRIM for Q and ITRIM for I
// (rtl/qtrim.sv).
`timescale 1ns / 1ps
module alaquad_ctrl #(
    parameter int T_BIAS  = 100,  // 2 us bias wait at 50 MHz
    parameter int T_STEP  = 15,   // 0.3 us wait after a band change
    parameter int N_COUNT = 128,  // band-search count window, REF cycles
    parameter int T_LOCK  = 500,  // 10 us lock-wait timeout
    parameter int WIN     = 64,   // lock-detect window, REF cycles
    parameter int NWIN    = 4,    // good windows to declare lock
    parameter int T_QWAIT = 8,    // trim: REF cycles from a code change to QCLK (>= 6)
    parameter int T_QCLK  = 3     // trim: QCLK high, REF cycles
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       hi,
    input  logic       lo,
    input  logic       qcmp,
    // register port (REF domain)
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    // to the analog top
    output logic       en,
    output logic       pd,
    output logic       preset,
    output logic       settle,
    output logic [2:0] band,
    output logic [4:0] n,
    output logic [4:0] qtrim,     // Q tap buffer's bank
    output logic       qhalf,
    output logic [4:0] itrim,     // I tap buffer's bank (its half unit is tied off)
    output logic [2:0] icp,
    output logic       qclk,
    // status
    output logic       locked,
    output logic       loss_of_lock,
    output logic       band_fail,
    output logic       qcal_fail,
    output logic       ref_lost
);
    localparam int W = 10;
    // The pump table, packed: PUMP_PACKED[3*b +: 3] is band b's code. Icarus has no unpacked
    // array parameters, so its builds (-DALAQUAD_ICARUS) include the same eight codes packed,
    // written from pump_table.svh by benches/logic.py.
`ifdef ALAQUAD_ICARUS
`include "pump_table_icarus.svh"
`else
`include "pump_table.svh"
    localparam logic [23:0] PUMP_PACKED = {PUMP_TABLE[7], PUMP_TABLE[6], PUMP_TABLE[5],
        PUMP_TABLE[4], PUMP_TABLE[3], PUMP_TABLE[2], PUMP_TABLE[1], PUMP_TABLE[0]};
`endif

    // ---- resets: async assert, sync release, one per clock domain ----
    logic rr1, rr2, rst_ref_n;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {rr1, rr2} <= 2'b00;
        else {rr1, rr2} <= {1'b1, rr1};
    assign rst_ref_n = rr2;

    logic fr1, fr2, rst_fb_n;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) {fr1, fr2} <= 2'b00;
        else {fr1, fr2} <= {1'b1, fr1};
    assign rst_fb_n = fr2;

    // ---- input synchronisers ----
    logic [2:0] s1, s2;
    logic       hi_s, lo_s, qcmp_s;
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            s1 <= 3'b000;
            s2 <= 3'b000;
        end else begin
            s1 <= {qcmp, lo, hi};
            s2 <= s1;
        end
    assign {qcmp_s, lo_s, hi_s} = s2;

    // ---- FB domain ----
    logic [W-1:0] fbcnt;
    logic         rl_fb;     // FB domain: REF lost now
    fbcount #(.W(W)) u_fbcount (
        .ref_clk  (ref_clk),
        .ref_rst_n(rst_ref_n),
        .fb       (fb),
        .fb_rst_n (rst_fb_n),
        .count    (fbcnt),
        .ref_lost (rl_fb)
    );
    // REF's return: ref_lost seen high in the REF domain, then low
    logic rl1, rl2, rl3, ref_back;
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) {rl1, rl2, rl3} <= 3'b000;
        else {rl1, rl2, rl3} <= {rl_fb, rl1, rl2};
    assign ref_back = rl3 && !rl2;

    // ---- registers ----
    logic       enable, restart, retrim, band_ovr, trim_ovr, pump_ovr;
    logic [2:0] band_val, pump_val, pump_trim, lockwin;
    logic [5:0] trim_val, qk;
    logic       half_val;
    logic       lol_set, rl_sticky;
    logic [3:0] state;
    logic       locked_q;

    // ---- blocks ----
    logic              bs_start, bs_step, bs_step_up, bs_done, bs_busy;
    logic              qt_start, qt_abort, qt_done, qt_busy;
    logic              ld_lost, ld_err_valid;
    logic signed [W:0] ld_err;
    logic              en_q, qclk_q;

    seq #(.W(W), .T_BIAS(T_BIAS), .T_STEP(T_STEP), .T_LOCK(T_LOCK)) u_seq (
        .clk       (ref_clk),
        .rst_n     (rst_ref_n),
        .enable    (enable),
        .restart   (restart),
        .retrim    (retrim),
        .ref_back  (ref_back),
        .hi        (hi_s),
        .bs_start  (bs_start),
        .bs_step   (bs_step),
        .bs_step_up(bs_step_up),
        .bs_done   (bs_done),
        .bs_fail   (band_fail),
        .locked    (locked_q),
        .lost      (ld_lost),
        .err       (ld_err),
        .qt_start  (qt_start),
        .qt_abort  (qt_abort),
        .qt_done   (qt_done),
        .pd        (pd),
        .preset    (preset),
        .settle    (settle),
        .en        (en_q),
        .lol_set   (lol_set),
        .state     (state)
    );

    bandsearch #(.W(W), .T_STEP(T_STEP), .N_COUNT(N_COUNT)) u_bandsearch (
        .clk     (ref_clk),
        .rst_n   (rst_ref_n),
        .start   (bs_start),
        .step    (bs_step),
        .step_up (bs_step_up),
        .ovr_en  (band_ovr),
        .ovr_band(band_val),
        .fbcnt   (fbcnt),
        .band    (band),
        .busy    (bs_busy),
        .done    (bs_done),
        .fail    (band_fail)
    );

    lockdet #(.W(W), .WIN(WIN), .NWIN(NWIN)) u_lockdet (
        .clk      (ref_clk),
        .rst_n    (rst_ref_n),
        .en       (en_q),
        .fbcnt    (fbcnt),
        .hi       (hi_s),
        .lo       (lo_s),
        .tol      (lockwin),
        .locked   (locked_q),
        .lost     (ld_lost),
        .err      (ld_err),
        .err_valid(ld_err_valid)
    );

    qtrim #(.T_WAIT(T_QWAIT), .T_CLK(T_QCLK)) u_qtrim (
        .clk     (ref_clk),
        .rst_n   (rst_ref_n),
        .start   (qt_start),
        .abort   (qt_abort),
        .ovr_en  (trim_ovr),
        .ovr_k   (trim_val),
        .ovr_half(half_val),
        .qcmp    (qcmp_s),
        .k       (qk),
        .qcode   (qtrim),
        .icode   (itrim),
        .half    (qhalf),
        .qclk    (qclk_q),
        .busy    (qt_busy),
        .done    (qt_done),
        .fail    (qcal_fail)
    );

    regs u_regs (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .enable      (enable),
        .restart     (restart),
        .retrim      (retrim),
        .band_ovr    (band_ovr),
        .trim_ovr    (trim_ovr),
        .pump_ovr    (pump_ovr),
        .n           (n),
        .band_val    (band_val),
        .trim_val    (trim_val),
        .half_val    (half_val),
        .pump_val    (pump_val),
        .pump_trim   (pump_trim),
        .lockwin     (lockwin),
        .locked      (locked),
        .band_fail   (band_fail),
        .qcal_fail   (qcal_fail),
        .lol_set     (lol_set),
        .rl_set      (ref_back),
        .band        (band),
        .qk          (qk),
        .qhalf       (qhalf),
        .icp         (icp),
        .state       (state),
        .loss_of_lock(loss_of_lock),
        .ref_lost    (rl_sticky),
        .bad_write   ()
    );

    // ---- pump setting: table by band, plus trim (saturating), or override ----
    logic signed [4:0] icp_sum;
    assign icp_sum = $signed({2'b00, PUMP_PACKED[3*band +: 3]}) + $signed({{2{pump_trim[2]}}, pump_trim});
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) icp <= PUMP_PACKED[3*4 +: 3];
        else if (pump_ovr) icp <= pump_val;
        else if (icp_sum < 0) icp <= 3'd0;
        else if (icp_sum > 7) icp <= 3'd7;
        else icp <= icp_sum[2:0];

    // ---- outputs that must drop without a REF edge when REF is lost ----
    assign en       = en_q && !rl_fb;
    assign locked   = locked_q && !rl_fb;
    assign ref_lost = rl_sticky || rl_fb;
    assign qclk     = qclk_q;
endmodule
