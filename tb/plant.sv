// plant: behavioural model of the Alaquad loop around alaquad_ctrl (bench only).
//
// Fixed step H. Oscillator: f = s_b * f_tab(VCTRL, band), piecewise linear through the tune
// bench's six plateaus of the corner, flat outside them (a bench may scale a band, or its slope
// about mid-window); FB phase += f / N * H, FB rises at
// each whole cycle. PFD: tri-state on the REF and FB rising edges, at their exact times; the
// pump (35 + 5 * ICP uA, held off while EN = 0) charges C2 at VCTRL, and R in series with C1
// hangs on VCTRL:
//     C2 dV/dt = Ip - (V - V1) / R,      C1 dV1/dt = (V - V1) / R
// PRESET pulls V and V1 to 8/17 VDD (lpf: tau 0.2 us). vwin: V through two 50 ns RC sections,
// compared at each REF edge against VW_LO and VW_HI of VDD (spice/vwin.spice's ladder taps): HI, LO. Quadrature: the phase error
// of Q against I, err = e_part + LSB * (QTRIM + QHALF / 2 - ITRIM) degrees (a higher Q code
// delays Q, a higher I code delays I; e_part is the error at mid code 16 on both banks), and
// QCMP = (err + offset + noise) > 0 at each rising edge of QCLK, held until the next.
`timescale 1ns / 1ps
module plant (
    input  logic       ref_clk,
    input  logic       pd,
    input  logic       en,
    input  logic       preset,
    input  logic [2:0] band,
    input  logic [4:0] n,
    input  logic [2:0] icp,
    input  logic [4:0] qtrim,
    input  logic       qhalf,
    input  logic [4:0] itrim,
    input  logic       qclk,
    output logic       fb,
    output logic       hi,
    output logic       lo,
    output logic       qcmp
);
    localparam real H    = 0.5;        // ns, time step
    localparam real VW_HI = 14.0 / 18.0;  // vwin's HI trip, share of VDD (ladder tap)
    localparam real VW_LO = 3.0 / 18.0;   // vwin's LO trip, share of VDD
    localparam real R    = 25.0e3;     // ohm
    localparam real C1   = 12.5e-12;   // F
    localparam real C2   = 0.8e-12;    // F
    localparam real TPRE = 200.0;      // ns, preset time constant (lpf)
    localparam real TVW  = 50.0;       // ns, each vwin input section
    localparam real LSB  = 0.4;        // deg, one unit of I-Q spacing at 750 MHz (about 1.5 ps)

    // ---- set by the bench ----
    real tab_v [0:5];                  // VCTRL of the six plateaus
    real tab_f [0:7][0:5];             // MHz, band by plateau
    real bscale [0:7];                 // per-band factor (gaps, slow or fast parts)
    real bslope [0:7];                 // per-band factor on the slope about mid-window
    real vdd;
    real e_part;                       // deg, Q error at mid code 16 on both banks (QHALF off)
    real q_offset;                     // deg, comparator offset referred to the phase
    real q_sigma;                      // deg, comparator noise (rms)
    integer q_seed;
    integer q_stuck;                   // -1: working, 0 or 1: QCMP stuck there
    real f_jump;                       // factor on every band (a sudden disturbance)

    // ---- state ----
    real v, v1, vs1, vs2, phi;         // VCTRL, C1 node, vwin sections, FB phase (cycles)
    integer pfd;                       // +1 UP, -1 DN, 0 off
    real t_ref;                        // time of the pending REF edge
    logic ref_pend;
    real f_now;                        // MHz, oscillator frequency now

    function automatic real f_of(input real vc, input integer b);
        real f;
        integer j;
        if (vc <= tab_v[0]) f = tab_f[b][0];
        else if (vc >= tab_v[5]) f = tab_f[b][5];
        else begin
            f = tab_f[b][5];
            for (j = 0; j < 5; j++)
                if (vc >= tab_v[j] && vc < tab_v[j+1])
                    f = tab_f[b][j] + (tab_f[b][j+1] - tab_f[b][j]) * (vc - tab_v[j])
                        / (tab_v[j+1] - tab_v[j]);
        end
        return (fmid(b) + (f - fmid(b)) * bslope[b]) * bscale[b] * f_jump;
    endfunction

    // the table's frequency at mid-window (between the two middle plateaus)
    function automatic real fmid(input integer b);
        return 0.5 * (tab_f[b][2] + tab_f[b][3]);
    endfunction

    task automatic init(input real v0);
        v        = v0;
        v1       = v0;
        vs1      = v0;
        vs2      = v0;
        phi      = 0.0;
        pfd      = 0;
        ref_pend = 1'b0;
        fb       = 1'b0;
        hi       = 1'b0;
        lo       = 1'b0;
        qcmp     = 1'b0;
        f_jump   = 1.0;
    endtask

    initial begin
        vdd = 1.8;
        e_part = 0.0;
        q_offset = 0.0;
        q_sigma = 0.0;
        q_seed = 1;
        q_stuck = -1;
        for (int b = 0; b < 8; b++) begin
            bscale[b] = 1.0;
            bslope[b] = 1.0;
        end
        init(0.85);
    end

    always @(posedge ref_clk) begin
        t_ref    = $realtime;
        ref_pend = 1'b1;
        #0.3;                                          // vwin's latch, just after the edge
        hi = (vs2 > vdd * VW_HI);
        lo = (vs2 < vdd * VW_LO);
    end

    real e_q;
    always @(posedge qclk) begin
        #1;                                            // comparator decision time
        e_q = e_part + LSB * ($itor(qtrim) + (qhalf ? 0.5 : 0.0) - $itor(itrim)) + q_offset;
        if (q_sigma > 0.0) e_q = e_q + q_sigma * $itor($dist_normal(q_seed, 0, 1000)) / 1000.0;
        if (q_stuck == 0) qcmp = 1'b0;
        else if (q_stuck == 1) qcmp = 1'b1;
        else qcmp = (e_q > 0.0);
    end

    // one step: [t - H, t]; steps run at odd quarter nanoseconds, off the REF edges
    task automatic step();
        real t, t0, tf, tr, dphi, q, ip, ir, ta, tb2;
        logic fb_rise, fb_fall, ea, eb;
        t  = $realtime;
        t0 = t - H;
        ip = (35.0 + 5.0 * $itor(icp)) * 1.0e-6;
        f_now = pd ? 0.0 : f_of(v, band);
        dphi = f_now * 1.0e-3 / $itor(n) * H;          // FB cycles this step (f in MHz, H in ns)
        // FB edges within the step: rising at whole cycles, falling at half cycles
        fb_rise = (dphi > 0.0) && ($floor(phi + dphi) > $floor(phi));
        fb_fall = (dphi > 0.0) && ($floor(phi + dphi + 0.5) > $floor(phi + 0.5));
        tf = t;
        if (fb_rise) tf = t0 + H * ($floor(phi + dphi) - phi) / dphi;
        phi = phi + dphi;
        if (phi > 1.0e6) phi = phi - 1.0e6;
        // PFD and pump: charge over the step, events in time order
        q = 0.0;
        tr = (t_ref < t0) ? t0 : t_ref;
        if (!en) begin
            pfd = 0;
        end else begin
            ea = ref_pend && (!fb_rise || tr <= tf);   // REF first
            eb = fb_rise && !ea;                       // FB first
            ta = ea ? tr : (eb ? tf : t);
            q = q + $itor(pfd) * (ta - t0);
            if (ea) pfd = (pfd == -1) ? 0 : 1;
            if (eb) pfd = (pfd == 1) ? 0 : -1;
            tb2 = t;
            if (ea && fb_rise) tb2 = tf;
            else if (eb && ref_pend) tb2 = tr;
            q = q + $itor(pfd) * (tb2 - ta);
            if (ea && fb_rise) pfd = (pfd == 1) ? 0 : -1;
            else if (eb && ref_pend) pfd = (pfd == -1) ? 0 : 1;
            q = q + $itor(pfd) * (t - tb2);
            q = q * ip * 1.0e-9;                       // coulombs
        end
        ref_pend = 1'b0;
        // filter
        ir = (v - v1) / R;
        v  = v + (q - ir * H * 1.0e-9) / C2;
        v1 = v1 + ir * H * 1.0e-9 / C1;
        if (preset) begin
            v  = v + (vdd * 8.0 / 17.0 - v) * H / TPRE;
            v1 = v1 + (vdd * 8.0 / 17.0 - v1) * H / TPRE;
        end
        if (v < 0.0) v = 0.0;
        if (v > vdd) v = vdd;
        vs1 = vs1 + (v - vs1) * H / TVW;
        vs2 = vs2 + (vs1 - vs2) * H / TVW;
        if (fb_rise) fb = 1'b1;
        else if (fb_fall) fb = 1'b0;
    endtask

    initial begin
        #(H / 2.0);
        forever begin
            #(H);
            step();
        end
    end
endmodule
