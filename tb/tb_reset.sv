// tb_reset: Icarus reset test of alaquad_ctrl.
//
// After reset has acted, every output must be 0 or 1: with REF and FB still (the reset's
// asynchronous assertion alone), with REF running under reset, after the synchronous release,
// and when reset is asserted again in the middle of a run without a REF edge. HI, LO and QCMP
// are x while reset is held. Prints `logic.x_after_reset = N` (output bits found x or z at
// any check) and `reset.failures = N` (outputs off their reset value).
`timescale 1ns / 1ps
module tb_reset;
    logic       ref_clk = 1'b0, rst_n, fb = 1'b0;   // rst_n: x until asserted
    logic       hi = 1'bx, lo = 1'bx, qcmp = 1'bx;
    logic [3:0] addr = 4'd1;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    wire  [7:0] rdata;
    wire        en, pd, preset, settle, qhalf, qclk, locked, lol, band_fail, qcal_fail, ref_lost;
    wire  [2:0] band, icp;
    wire  [4:0] n, qtrim, itrim;

    alaquad_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .hi(hi), .lo(lo), .qcmp(qcmp),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .en(en), .pd(pd), .preset(preset), .settle(settle), .band(band), .n(n),
        .qtrim(qtrim), .qhalf(qhalf), .itrim(itrim), .icp(icp), .qclk(qclk),
        .locked(locked), .loss_of_lock(lol), .band_fail(band_fail), .qcal_fail(qcal_fail),
        .ref_lost(ref_lost)
    );

    // every output, 59 bits
    wire [58:0] outs = {rdata, en, pd, preset, settle, band, n, qtrim, qhalf, itrim, icp, qclk,
                        locked, lol, band_fail, qcal_fail, ref_lost};
    logic [58:0] unknown = '0;       // bits found x or z at some check
    integer failures = 0;

    task automatic look(input string when, input logic in_reset);
        for (int i = 0; i < 59; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                if (!unknown[i]) $display("FAIL x after reset: output bit %0d is %b %s", i, outs[i], when);
                unknown[i] = 1'b1;
            end
        // reset values: PD, PRESET and SETTLE on, pump off, N = 15, band 4, both trim banks at
        // mid code 16 (k = 0), QHALF off, flags off
        if (in_reset && {en, pd, preset, settle, band, n, qtrim, qhalf, itrim, qclk, locked, lol,
                         band_fail, qcal_fail, ref_lost} !== {1'b0, 1'b1, 1'b1, 1'b1, 3'd4, 5'd15,
                         5'd16, 1'b0, 5'd16, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0}) begin
            failures = failures + 1;
            $display("FAIL reset value %s: en %b pd %b preset %b settle %b band %0d n %0d Q %0d I %0d",
                     when, en, pd, preset, settle, band, n, qtrim, itrim);
        end
        if (in_reset && rdata !== 8'd15) begin
            failures = failures + 1;
            $display("FAIL reset value %s: N reads %b", when, rdata);
        end
        // TRIM reads k = 0 and HALF off in reset (the read port is combinational)
        if (in_reset) begin
            addr = 4'd3;
            #0.1;
            if (rdata !== 8'd0) begin
                failures = failures + 1;
                $display("FAIL reset value %s: TRIM reads %b", when, rdata);
            end
            addr = 4'd1;
            #0.1;
        end
    endtask

    initial begin
        // 1. reset asserted (x to 0), no clock at all
        #1 rst_n = 1'b0;
        #4 look("with REF and FB still", 1'b1);
        // 2. REF running under reset
        repeat (10) begin
            #10 ref_clk = 1'b1;
            #10 ref_clk = 1'b0;
        end
        look("with REF running under reset", 1'b1);
        // 3. release (synchronously), inputs known, FB still and then running
        hi = 1'b0;
        lo = 1'b0;
        qcmp = 1'b0;
        #3 rst_n = 1'b1;
        repeat (200) begin
            #10 ref_clk = 1'b1;
            fb = ~fb;
            #10 ref_clk = 1'b0;
            look("after release", 1'b0);
        end
        // 4. reset again in the middle of a run, REF and FB still
        #7 rst_n = 1'b0;
        #2 look("asserted mid-run without a clock edge", 1'b1);
        $display("logic.x_after_reset = %0d", $countones(unknown));
        $display("reset.failures = %0d", failures);
        $finish;
    end
endmodule
