// tb_alaquad_ctrl: self-checking bench of alaquad_ctrl around the loop plant (tb/plant.sv).
//
// Each case resets the logic and the plant and runs to its end; a failed check prints a
// FAIL line. Ends with `logic.failures = N` and `logic.cases = N` (cases run to their end).
// bands.svh (written by benches/logic.py from tests/cases/band_table_*.txt) gives NCORNER,
// corner_name(), load_table() and the pump table PUMP_PACKED.
`timescale 1ns / 1ps
module tb_alaquad_ctrl;
    localparam real TREF = 20.0;     // ns, 50 MHz
    localparam real LSB  = 0.4;      // deg, one unit of I-Q spacing (the plant's)

`include "bands.svh"

    logic       ref_clk = 1'b0, rst_n, ref_run = 1'b1;   // rst_n: x, then 0 (an edge)
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    wire  [7:0] rdata;
    wire        en, pd, preset, settle, qhalf, qclk;
    wire        locked, lol, band_fail, qcal_fail, ref_lost;
    wire  [2:0] band, icp;
    wire  [4:0] n, qtrim, itrim;
    wire        fb, hi, lo, qcmp;

    alaquad_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .hi(hi), .lo(lo), .qcmp(qcmp),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .en(en), .pd(pd), .preset(preset), .settle(settle), .band(band), .n(n),
        .qtrim(qtrim), .qhalf(qhalf), .itrim(itrim), .icp(icp), .qclk(qclk),
        .locked(locked), .loss_of_lock(lol), .band_fail(band_fail), .qcal_fail(qcal_fail),
        .ref_lost(ref_lost)
    );

    plant u_plant (
        .ref_clk(ref_clk), .pd(pd), .en(en), .preset(preset), .band(band), .n(n), .icp(icp),
        .qtrim(qtrim), .qhalf(qhalf), .itrim(itrim), .qclk(qclk), .fb(fb), .hi(hi), .lo(lo),
        .qcmp(qcmp)
    );

    always #(TREF / 2.0) if (ref_run) ref_clk = ~ref_clk;

    // ---- bookkeeping ----
    integer failures = 0, cases = 0;
    string  cname;
    real    t_case;                  // ns, reset release of this case
    real    t_lock;                  // ns, first `locked` after t_case (-1: none)
    integer first_band;              // band when the loop first closed (-1: not yet)
    logic   en_d;
    integer watch = 0;               // monitors armed
    integer bad_truth, bad_x, bad_wait;
    integer off_run;                 // REF cycles in a row locked while off target
    integer since_code;              // REF cycles since the trim code last changed
    logic [10:0] code_d;
    logic   qclk_d;
    integer seen_search;             // sequencer passed SEARCH (counts entries)
    logic [3:0] st_d;

    task automatic fail(input string msg);
        failures = failures + 1;
        $display("FAIL %s: %s (t = %0.3f us)", cname, msg, ($realtime - t_case) / 1000.0);
    endtask

    task automatic check(input logic cond, input string msg);
        if (cond !== 1'b1) fail(msg);
    endtask

    // monitors, mid-cycle (falling REF edge)
    always @(negedge ref_clk) if (watch) begin
        real fe, vlo, vhi;
        // truth: `locked` only when the plant is at the target with VCTRL inside the window;
        // a disturbance may leave it set for the detector's latency (two windows, 128 cycles)
        if (locked === 1'b1) begin
            fe  = u_plant.f_now / (50.0 * $itor(n)) - 1.0;
            vlo = u_plant.vdd * u_plant.VW_LO - 0.05;
            vhi = u_plant.vdd * u_plant.VW_HI + 0.05;
            if (fe > 0.016 || fe < -0.016 || u_plant.v < vlo || u_plant.v > vhi) off_run = off_run + 1;
            else off_run = 0;
            if (off_run > 128 && bad_truth == 0) begin
                bad_truth = 1;
                fail($sformatf("locked while the plant is off target: f error %0.4f, VCTRL %0.3f V",
                               fe, u_plant.v));
            end
            if (t_lock < 0.0) t_lock = $realtime - t_case;
        end else off_run = 0;
        // every output known once reset has acted
        if (^{en, pd, preset, settle, band, n, qtrim, qhalf, itrim, icp, qclk, locked, lol, band_fail,
              qcal_fail, ref_lost, rdata} === 1'bx && bad_x == 0) begin
            bad_x = 1;
            fail("an output is x or z");
        end
        // the band in use when the loop first closes
        if (en && !en_d && first_band < 0) first_band = band;
        en_d = en;
        // trim: each QCLK at least 6 REF cycles after a code change (design review D4)
        if ({qhalf, qtrim, itrim} !== code_d) since_code = 0;
        else since_code = since_code + 1;
        code_d = {qhalf, qtrim, itrim};
        if (qclk && !qclk_d && since_code < 6 && bad_wait == 0) begin
            bad_wait = 1;
            fail($sformatf("QCLK %0d REF cycles after a code change (at least 6)", since_code));
        end
        qclk_d = qclk;
        if (dut.state == 4'd2 && st_d != 4'd2) seen_search = seen_search + 1;
        st_d = dut.state;
    end

    // a plant whose null moves after the SAR (qcal_ends): e_part steps by jump_deg just after
    // the comparator's decision at the jump_after-th QCLK from now (-1: off)
    integer jump_after = -1;
    real    jump_deg = 0.0;
    always @(posedge qclk) if (jump_after > 0) begin
        jump_after = jump_after - 1;
        if (jump_after == 0) begin
            #2;                                  // after the plant's decision (1 ns)
            u_plant.e_part = u_plant.e_part + jump_deg;
        end
    end

    // ---- register port ----
    task automatic wr(input logic [3:0] a, input logic [7:0] d);
        @(negedge ref_clk);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
        addr = 4'd5;
    endtask

    task automatic rd(input logic [3:0] a, output logic [7:0] d);
        @(negedge ref_clk);
        addr = a;
        #1;
        d = rdata;
        addr = 4'd5;
    endtask

    task automatic cycles(input integer k);
        repeat (k) @(posedge ref_clk);
    endtask

    // wait until cond (1: locked, 2: state RUN, 3: band_fail, 4: locked = 0, 5: locked or
    // band_fail) or k REF cycles
    task automatic wait_for(input integer what, input integer k, output logic hit);
        integer i;
        hit = 1'b0;
        for (i = 0; i < k && !hit; i++) begin
            @(posedge ref_clk);
            #1;
            case (what)
                1: hit = (locked === 1'b1);
                2: hit = (dut.state == 4'd6);
                3: hit = (band_fail === 1'b1);
                4: hit = (locked === 1'b0);
                5: hit = (locked === 1'b1) || (band_fail === 1'b1);
                default: hit = 1'b0;
            endcase
        end
    endtask

    // ---- expectations from the plant's table ----
    real vpre, vwlo, vwhi;
    function automatic real fp(input real vc, input integer b);   // plant's f, MHz
        return u_plant.f_of(vc, b);
    endfunction

    // bands that the search may pick: nearest at the preset voltage, and any within 2 counts
    function automatic logic [7:0] nearest_set(input real tgt);
        real d, dmin;
        logic [7:0] s;
        dmin = 1.0e9;
        for (int b = 0; b < 8; b++) begin
            d = fp(vpre, b) - tgt;
            if (d < 0.0) d = -d;
            if (d < dmin) dmin = d;
        end
        s = '0;
        for (int b = 0; b < 8; b++) begin
            d = fp(vpre, b) - tgt;
            if (d < 0.0) d = -d;
            if (d <= dmin + 2.0 / 128.0 * tgt) s[b] = 1'b1;
        end
        return s;
    endfunction

    // a band reaches tgt with VCTRL inside the window, by margin m (negative: outside)
    function automatic logic reaches(input integer b, input real tgt, input real m);
        return (fp(vwlo + m, b) <= tgt) && (tgt <= fp(vwhi - m, b));
    endfunction

    // ---- one case: reset, configure, release ----
    task automatic start_case(input string name, input integer corner, input integer nval);
        cname = name;
        watch = 0;
        rst_n = 1'b0;
        ref_run = 1'b1;
        we = 1'b0;
        addr = 4'd5;
        load_table(corner);
        for (int b = 0; b < 8; b++) begin
            u_plant.bscale[b] = 1.0;
            u_plant.bslope[b] = 1.0;
        end
        u_plant.e_part = 0.0;
        u_plant.q_offset = 0.0;
        u_plant.q_sigma = 0.0;
        u_plant.q_stuck = -1;
        vpre = u_plant.vdd * 8.0 / 17.0;
        vwlo = u_plant.vdd * u_plant.VW_LO;
        vwhi = u_plant.vdd * u_plant.VW_HI;
        u_plant.init(vpre);                  // PRESET on from reset: C1 settled
        cycles(3);
        #3;
        rst_n = 1'b1;
        t_case = $realtime;
        t_lock = -1.0;
        first_band = -1;
        en_d = 1'b0;
        bad_truth = 0;
        off_run = 0;
        bad_x = 0;
        bad_wait = 0;
        since_code = 0;
        code_d = 11'd0;
        qclk_d = 1'b0;
        seen_search = 0;
        st_d = 4'd0;
        watch = 1;
        cycles(4);                           // past the reset synchroniser, in the bias wait
        if (nval != 15) wr(4'd1, 8'(nval));
    endtask

    task automatic end_case();
        watch = 0;
        cases = cases + 1;
        $display("case %s: done, %0d failures so far", cname, failures);
    endtask

    // the banks' codes of a signed k (the trim rule): Q = clamp(16 + ceil(k/2)), I = clamp(16 -
    // floor(k/2)), both to 0..31; written from the rule with reals, not from the RTL's shifts
    function automatic integer q_of(input integer kk);
        integer v;
        v = 16 + $rtoi($ceil($itor(kk) / 2.0));
        return (v > 31) ? 31 : ((v < 0) ? 0 : v);
    endfunction
    function automatic integer i_of(input integer kk);
        integer v;
        v = 16 - $rtoi($floor($itor(kk) / 2.0));
        return (v > 31) ? 31 : ((v < 0) ? 0 : v);
    endfunction

    // TRIM read back: k (signed) and HALF; and the banks against the rule for that k
    task automatic read_trim(output integer kk, output logic hh);
        logic [7:0] d;
        rd(4'd3, d);
        kk = $signed(d[5:0]);
        hh = d[6];
        check(d[7] === 1'b0 && hh === qhalf, $sformatf("TRIM reads %h, QHALF %b", d, qhalf));
        check(qtrim == q_of(kk) && itrim == i_of(kk),
              $sformatf("k %0d: banks Q %0d I %0d, the rule gives Q %0d I %0d", kk, qtrim, itrim,
                        q_of(kk), i_of(kk)));
    endtask

    // trim result against the plant's null, in units of I-Q spacing
    task automatic check_trim(input real tol);
        real cstar, eff, d;
        integer kk;
        logic hh;
        cstar = -(u_plant.e_part + u_plant.q_offset) / LSB;
        eff = $itor(qtrim) + (qhalf ? 0.5 : 0.0) - $itor(itrim);
        d = eff - cstar;
        if (d < 0.0) d = -d;
        check(qcal_fail === 1'b0, "qcal_fail on a part inside the trim range");
        check(d <= tol, $sformatf("trim %0.1f against null %0.2f (within %0.1f)", eff, cstar, tol));
        read_trim(kk, hh);
    endtask

    // a failed trim: qcal_fail, k = 0 (mid code on both banks), QHALF off
    task automatic check_qcal_fail(input string what);
        integer kk;
        logic hh;
        check(qcal_fail === 1'b1 && qtrim == 5'd16 && itrim == 5'd16 && qhalf === 1'b0,
              $sformatf("%s: qcal_fail %0d, Q %0d, I %0d, half %0d", what, qcal_fail, qtrim, itrim, qhalf));
        read_trim(kk, hh);
        check(kk == 0 && hh === 1'b0, $sformatf("%s: TRIM reads k %0d half %0d after qcal_fail", what, kk, hh));
    endtask

    // lock at a target: expected band, lock or band_fail as the table says, trim, pump code
    task automatic lock_case(input string name, input integer corner, input integer nval,
                             input real scale, input real e_q, input logic timed);
        real tgt;
        logic [7:0] nset;
        logic can, none, hit, adj;
        start_case(name, corner, nval);
        for (int b = 0; b < 8; b++) u_plant.bscale[b] = scale;
        u_plant.e_part = e_q;
        tgt = 50.0 * $itor(nval);
        nset = nearest_set(tgt);
        can = 1'b0;
        none = 1'b1;
        adj = 1'b0;
        for (int b = 0; b < 8; b++) begin
            if (reaches(b, tgt, 0.03)) can = 1'b1;
            if (reaches(b, tgt, -0.03)) none = 1'b0;
        end
        wait_for(5, 6000, hit);                  // locked or band_fail, 120 us at most
        #(TREF);
        if (locked === 1'b1 && t_lock < 0.0) t_lock = $realtime - TREF - t_case;
        check(first_band >= 0 && nset[first_band] === 1'b1,
              $sformatf("search chose band %0d; nearest at the preset: %b", first_band, nset));
        if (first_band >= 0) adj = reaches(first_band, tgt, 0.03);
        if (can) begin
            check(locked === 1'b1, $sformatf("no lock at %0.1f MHz (a band reaches it)", tgt));
            if (timed && adj)
                check(t_lock >= 0.0 && t_lock <= 30000.0,
                      $sformatf("lock at %0.2f us, over 30 us", t_lock / 1000.0));
        end
        if (none) begin
            check(band_fail === 1'b1, $sformatf("no band_fail at %0.1f MHz (no band reaches it)", tgt));
            check(t_lock < 0.0, "locked although no band reaches the target");
        end
        if (locked === 1'b1) begin
            wait_for(2, 200, hit);
            check(hit, "trim did not end");
            check_trim(0.5);
            cycles(250);
            check(locked === 1'b1 && lol === 1'b0, "lock not held for 5 us");
        end
        cycles(2);
        check(icp === PUMP_PACKED[3 * band +: 3], $sformatf("ICP %0d, table %0d for band %0d", icp,
              PUMP_PACKED[3 * band +: 3], band));
        $display("  %s: target %0.1f MHz, first band %0d, band %0d, lock %0.2f us, locked %0d, band_fail %0d, Q %0d%s I %0d",
                 name, tgt, first_band, band, t_lock / 1000.0, locked, band_fail, qtrim, qhalf ? ".5" : "",
                 itrim);
        end_case();
    endtask

    // a hang is a failure, not a pass: the whole bench takes about 2.1 ms of simulated time
    initial begin
        #10ms;
        $fatal(1, "FAIL %s: the bench's 10 ms limit of simulated time was reached", cname);
    end

    // ---- the cases ----
    initial begin
        logic [7:0] d;
        logic hit;
        integer k, c;
        real s, fe;
        $timeformat(-6, 3, " us", 10);
        #1 rst_n = 1'b0;

        // 1. lock at each corner's table, N = 12..16, with a trim each
        for (c = 0; c < NCORNER; c++)
            for (k = 12; k <= 16; k++)
                lock_case($sformatf("lock_%s_n%0d", corner_name(c), k), c, k, 1.0,
                          -3.0 + 1.37 * $itor(k - 12) + 0.11 * $itor(c), 1'b1);

        // 2. a target at every band edge (f at the pump window's edges), N = 15
        for (c = 0; c < NCORNER; c++)
            for (k = 0; k < 16; k++) begin
                load_table(c);
                s = 750.0 / u_plant.tab_f[k / 2][(k % 2) ? 5 : 0];
                lock_case($sformatf("edge_%s_band%0d_%s", corner_name(c), k / 2, (k % 2) ? "hi" : "lo"),
                          c, 15, s, 1.2, 1'b0);
            end

        // 3. no band reaches the target: a slow part, a fast part, a gap between bands
        lock_case("no_band_slow_part", 0, 16, 0.6, 0.0, 1'b0);
        lock_case("no_band_fast_part", 0, 12, 2.5, 0.0, 1'b0);
        begin
            real tgt, a, b2;
            start_case("gap_between_bands", 0, 15);
            tgt = 750.0;
            a  = 0.97 * tgt / u_plant.tab_f[2][5];
            b2 = 1.03 * tgt / u_plant.tab_f[3][0];
            for (int b = 0; b < 8; b++) u_plant.bscale[b] = (b <= 2) ? a : b2;
            wait_for(3, 6000, hit);
            check(hit, "no band_fail with a gap around the target");
            cycles(100);
            check(t_lock < 0.0, "locked in a gap");
            check(dut.state == 4'd7 && en === 1'b0 && preset === 1'b1,
                  "not parked (pump off, VCTRL preset) after band_fail");
            rd(4'd5, d);
            check(d[2] === 1'b1 && d[0] === 1'b0, $sformatf("status %b: band_fail unread", d));
            $display("  gap_between_bands: band_fail %0d at %0.2f us, band %0d", band_fail,
                     ($realtime - t_case) / 1000.0, band);
            end_case();
        end

        // 3b. the nearest band can't reach the target (a flat band): the lock-wait timeout steps
        //     the band the way the FB count shows, and the loop locks in the neighbour
        for (k = 0; k < 2; k++) begin
            start_case(k ? "retry_up" : "retry_down", 0, k ? 16 : 15);
            u_plant.bslope[3] = 0.2;             // band 3: 786 MHz +/- 20 at tt
            if (k) for (int b = 0; b < 8; b++) u_plant.bscale[b] = 0.98;   // band 4 reaches 800
            wait_for(1, 6000, hit);
            check(first_band == 3, $sformatf("search chose band %0d, not 3", first_band));
            check(hit && band == (k ? 4 : 2) && band_fail === 1'b0,
                  $sformatf("locked %0d in band %0d, band_fail %0d: expected lock in band %0d",
                            locked, band, band_fail, k ? 4 : 2));
            $display("  %s: band 3 -> %0d, lock %0.2f us", cname, band, ($realtime - t_case) / 1000.0);
            wait_for(2, 200, hit);
            end_case();
        end

        // 4. the trim at both ends of k and at the mid code (the trim rule: k -32..31, the banks'
        //    spacing Q - I = k within the clamps, -31..+30 units): nulls beyond +30 and below -31
        //    raise qcal_fail with k = 0; nulls near +29, -30 and 0 are found; stuck comparators
        //    fail; a null that moves after the SAR fails its check (each way); then a good part.
        //    Nulls in units of I-Q spacing: e_part = -null * LSB.
        start_case("qcal_ends", 0, 15);
        u_plant.e_part = -30.4 * LSB;            // beyond +30: pinned at k = +31
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no lock");
        check_qcal_fail("null +30.4");
        $display("  qcal_ends: null +30.4: qcal_fail %0d, Q %0d I %0d", qcal_fail, qtrim, itrim);
        for (k = 0; k < 12; k++) begin
            real nul;
            integer kexp, kk;
            logic hh;
            u_plant.q_stuck = (k == 8) ? 0 : ((k == 9) ? 1 : -1);
            case (k)
                0: nul = -31.6;                  // below -31: pinned at k = -32
                1: nul = 29.3;                   // found at k = +29, half off
                2: nul = 29.7;                   // k = +29, half on
                3: nul = -29.6;                  // k = -30, half off
                4: nul = -29.2;                  // k = -30, half on
                5: nul = 0.3;                    // mid code: k = 0, half off
                6: nul = -0.3;                   // k = -1, half on
                7: nul = 12.4;                   // k = +12, half off
                10: nul = 10.2;                  // moves by -20 after the SAR: check r - 1 fails
                11: nul = 10.2;                  // moves by +20 after the SAR: check r + 2 fails
                default: nul = 0.9;              // stuck comparators
            endcase
            u_plant.e_part = -nul * LSB;
            if (k == 10 || k == 11) begin
                jump_deg = (k == 10) ? 20.0 * LSB : -20.0 * LSB;
                jump_after = 6;                  // after the SAR's sixth decision
            end
            wr(4'd0, 8'h05);                     // enable, retrim
            cycles(3);
            wait_for(2, 200, hit);
            check(hit, "retrim did not end");
            if (k == 0 || k >= 8) begin
                check_qcal_fail($sformatf("%s", (k == 0) ? "null -31.6" : ((k == 8) ? "QCMP stuck at 0" :
                                ((k == 9) ? "QCMP stuck at 1" : "null moved after the SAR"))));
                $display("  qcal_ends: case %0d (null %0.1f, stuck %0d): qcal_fail %0d, Q %0d I %0d",
                         k, nul, u_plant.q_stuck, qcal_fail, qtrim, itrim);
            end else begin
                check_trim(0.5);
                read_trim(kk, hh);
                kexp = $rtoi($floor(nul));
                check(kk == kexp, $sformatf("null %0.1f: k %0d, expected %0d", nul, kk, kexp));
                $display("  qcal_ends: null %0.1f: k %0d half %0d, Q %0d I %0d", nul, kk, hh, qtrim, itrim);
            end
            jump_after = -1;
        end
        u_plant.q_stuck = -1;
        u_plant.e_part = 0.9;
        wr(4'd0, 8'h05);
        cycles(3);
        wait_for(2, 200, hit);
        check(hit, "retrim did not end");
        check_trim(0.5);
        check(locked === 1'b1, "lock lost during the trims");
        end_case();

        // 5. trimmed parts with comparator noise: no false qcal_fail, within one unit
        start_case("trim_with_noise", 0, 15);
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no lock");
        u_plant.q_seed = 20261220;
        u_plant.q_sigma = 0.03;                  // deg rms (0.08 unit, 0.6 mV at 20 mV/deg)
        for (k = 0; k < 24; k++) begin
            // nulls over +-27 units of the -31..+30 range
            u_plant.e_part = $itor($dist_uniform(u_plant.q_seed, -10800, 10800)) / 1000.0;
            u_plant.q_offset = $itor($dist_uniform(u_plant.q_seed, -300, 300)) / 1000.0;
            wr(4'd0, 8'h05);
            cycles(3);
            wait_for(2, 200, hit);
            check(hit, "retrim did not end");
            check_trim(1.0);
        end
        check(locked === 1'b1, "lock lost during the trims");
        end_case();

        // 6. REF stops for 2 us and returns
        start_case("ref_lost_2us", 0, 15);
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no lock before REF stops");
        k = seen_search;
        @(negedge ref_clk);
        ref_run = 1'b0;
        #1500;
        check(locked === 1'b0 && ref_lost === 1'b1 && en === 1'b0,
              $sformatf("1.5 us after REF stopped: locked %0d, ref_lost %0d, EN %0d", locked, ref_lost, en));
        #500;
        ref_run = 1'b1;
        wait_for(1, 3000, hit);
        check(hit, "no relock within 60 us of REF's return");
        check(seen_search > k, "band search not restarted after REF returned");
        rd(4'd5, d);
        check(d[4] === 1'b1 && d[1] === 1'b1, $sformatf("status %b: ref_lost or loss_of_lock not kept", d));
        wr(4'd5, 8'h12);                         // clear both
        rd(4'd5, d);
        check(d[4] === 1'b0 && d[1] === 1'b0 && ref_lost === 1'b0, $sformatf("status %b after clearing", d));
        $display("  ref_lost_2us: relocked at %0.2f us", ($realtime - t_case) / 1000.0);
        end_case();

        // 7. loss of lock (the oscillator drops 12 %) and restart
        start_case("loss_of_lock", 0, 15);
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no lock");
        k = band;
        c = seen_search;
        u_plant.f_jump = 0.88;
        wait_for(4, 500, hit);
        check(hit, "lock not dropped within 10 us of the jump");
        cycles(4);
        check(lol === 1'b1, "loss_of_lock not raised");
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no relock within 60 us");
        check(seen_search > c, "band search not restarted");
        check(band > k, $sformatf("relocked in band %0d, from band %0d after a 12 %% drop", band, k));
        check(lol === 1'b1, "loss_of_lock not sticky");
        $display("  loss_of_lock: band %0d -> %0d", k, band);
        end_case();

        // 8. refused register writes
        start_case("bad_writes", 0, 15);
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no lock");
        c = seen_search;
        wr(4'd1, 8'd11);
        rd(4'd1, d);
        check(d == 8'd15 && n == 5'd15, $sformatf("N = 11 not refused: N %0d", d));
        rd(4'd5, d);
        check(d[5] === 1'b1, "bad_write not set by N = 11");
        wr(4'd5, 8'h20);
        rd(4'd5, d);
        check(d[5] === 1'b0, "bad_write not cleared");
        wr(4'd1, 8'd17);
        rd(4'd1, d);
        check(d == 8'd15, $sformatf("N = 17 not refused: N %0d", d));
        rd(4'd5, d);
        check(d[5] === 1'b1, "bad_write not set by N = 17");
        wr(4'd5, 8'h20);
        wr(4'd6, 8'd0);
        rd(4'd6, d);
        check(d == 8'd1, $sformatf("lock window 0 not refused: %0d", d));
        rd(4'd5, d);
        check(d[5] === 1'b1, "bad_write not set by lock window 0");
        wr(4'd5, 8'h20);
        wr(4'd6, 8'd5);
        rd(4'd6, d);
        check(d == 8'd1, $sformatf("lock window 5 not refused: %0d", d));
        wr(4'd5, 8'h20);
        wr(4'd7, 8'd0);
        rd(4'd5, d);
        check(d[5] === 1'b1, "a write to the read-only STATE not refused");
        wr(4'd5, 8'h20);
        wr(4'd2, 8'h0b);
        rd(4'd5, d);
        check(d[5] === 1'b1, "BAND with a reserved bit not refused");
        cycles(100);
        check(locked === 1'b1 && seen_search == c && lol === 1'b0,
              "refused writes disturbed the lock");
        wr(4'd5, 8'h20);
        wr(4'd1, 8'd13);                         // accepted: new target, search again
        wait_for(2, 3000, hit);
        rd(4'd5, d);
        check(hit && locked === 1'b1 && n == 5'd13 && d[5] === 1'b0 && seen_search > c,
              "N = 13 not taken with a new search and lock");
        end_case();

        // 9. register functions: pump trim and override, trim override, power-down and restart
        start_case("register_functions", 0, 15);
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1, "no lock");
        c = seen_search;
        k = PUMP_PACKED[3 * band +: 3];
        wr(4'd4, 8'h75);                         // trim -1, override value 5
        cycles(2);
        check(icp == ((k == 0) ? 0 : k - 1), $sformatf("pump trim -1: ICP %0d from table %0d", icp, k));
        wr(4'd0, 8'h21);                         // enable, pump override
        cycles(2);
        check(icp == 3'd5, $sformatf("pump override 5: ICP %0d", icp));
        // trim override: every k from -32 to +31, HALF on at odd k; the banks by the rule and the
        // read-back (k, HALF); then a write with the reserved bit 7 is refused
        for (int kk = -32; kk < 32; kk++) begin
            integer kr;
            logic hh;
            wr(4'd3, {1'b0, 1'(kk & 1), 6'(kk)});
            wr(4'd0, 8'h15);                     // enable, trim override, retrim
            cycles(4);
            wait_for(2, 200, hit);
            check(hit && qcal_fail === 1'b0 && qhalf === 1'(kk & 1) && qtrim == q_of(kk) && itrim == i_of(kk),
                  $sformatf("trim override k %0d: Q %0d I %0d half %0d", kk, qtrim, itrim, qhalf));
            read_trim(kr, hh);
            check(kr == kk && hh === 1'(kk & 1), $sformatf("override k %0d: TRIM reads k %0d half %0d", kk, kr, hh));
            if (kk == -32 || kk == -31 || kk == 0 || kk == 1 || kk == 30 || kk == 31)
                $display("  override k %0d: Q %0d I %0d half %0d", kk, qtrim, itrim, qhalf);
        end
        wr(4'd3, 8'h2a);                         // k = -22, half off
        wr(4'd5, 8'h20);
        wr(4'd3, 8'h85);                         // reserved bit 7: refused
        rd(4'd5, d);
        check(d[5] === 1'b1, "TRIM with the reserved bit 7 not refused");
        wr(4'd0, 8'h15);
        cycles(4);
        wait_for(2, 200, hit);
        rd(4'd3, d);
        check(d == 8'h2a && qtrim == q_of(-22) && itrim == i_of(-22),
              $sformatf("after a refused TRIM write: reads %h, Q %0d I %0d", d, qtrim, itrim));
        wr(4'd5, 8'h20);
        wr(4'd4, 8'h03);
        wr(4'd0, 8'h01);                         // overrides off
        cycles(2);
        check(icp == k, $sformatf("pump back to the table: ICP %0d, table %0d", icp, k));
        check(locked === 1'b1 && seen_search == c, "register writes disturbed the lock");
        wr(4'd0, 8'h00);                         // power down
        cycles(4);
        check(pd === 1'b1 && en === 1'b0 && locked === 1'b0 && preset === 1'b1,
              "enable = 0 does not power down");
        wr(4'd0, 8'h01);                         // power up: bias wait, search, lock
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1 && seen_search > c, "no relock after power-up");
        c = seen_search;
        wr(4'd0, 8'h03);                         // restart
        cycles(4);
        check(seen_search > c && locked === 1'b0, "restart did not restart the search");
        wait_for(2, 3000, hit);
        check(hit && locked === 1'b1 && lol === 1'b0, "no relock after restart (or loss of lock raised)");
        end_case();

        $display("logic.failures = %0d", failures);
        $display("logic.cases = %0d", cases);
        $finish;
    end
endmodule
