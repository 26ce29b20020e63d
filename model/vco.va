// vco.va -- behavioural model of the Alaquad CSA ring oscillator (Verilog-A, OpenVAF).
//
// OpenVAF is continuous-time only, so the phase is not an integral that grows
// without bound: it is carried as a point (x, y) that rotates on the unit circle
// at w = 2*pi*f(VCTRL, BAND), with a radial term that pulls the radius back to 1:
//
//     dx/dt = -w*y + a*w0*x*(1 - x^2 - y^2)
//     dy/dt =  w*x + a*w0*y*(1 - x^2 - y^2)
//
// The radial term is normal to the motion, so it moves no phase. I = x and Q = y
// (cos and sin of the phase, so Q lags I by a quarter period), both +-1 V about
// GND; CLK is a CMOS-level clock (0..vdd) from a steep tanh of x, rising where x
// rises through 0 (phase 3*pi/2), which feeds the divider. All three outputs are
// ideal voltage sources; VCTRL and the band bits draw no current.
//
// Trapezoidal integration lags the rotation by (w*h)^3/12 a step h: at 50 steps
// a cycle the model runs 0.13 % slow, so a loop locks some 6 mV of VCTRL above
// the curve's own value (at 156 MHz/V).
//
// f(VCTRL, band) is the ring's fitted tuning curve, one quadratic a band through
// its measured points at the window's bottom (vlo), middle and top (vhi), and
// continued outside the window as a straight line with the edge's slope. Band k
// is selected by the three band bits, as voltages on BAND0..BAND2 (bit high
// above vdd/2). First values are the frequency plan's: band k spans 125 MHz over
// 0.45..1.25 V from 420 + 93.75*k MHz (156 MHz/V), bands overlap by 25 %, 420 to
// 1200 MHz in all. The tune bench's measured curves replace them.
//
// Bias start-up (lock-time run): with tbias > 0 the ring is off (fmin) until PD falls at ton,
// then its frequency rises as 1 - exp(-(t - ton)/tbias), tbias the measured 1 % settling / ln 100.
//
// Time steps: the model bounds the simulator's step to 1/(nstep*f), and near
// each rising edge of CLK it halves the step towards the edge, down to tedge, so
// that the divider and the PFD see each edge within tedge of its true time.

`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, band0, band1, band2, i, q, clk, gnd);
    input vctrl, band0, band1, band2;
    output i, q, clk;
    inout gnd;
    electrical vctrl, band0, band1, band2, i, q, clk, gnd;
    electrical x, y;                       // quadrature state, unit circle

    // tuning window: the curve's points are taken at vlo, (vlo+vhi)/2 and vhi
    parameter real vlo = 0.45 from (0:inf);
    parameter real vhi = 1.25 from (0:inf);
    // f at the window's bottom, middle and top for each band (Hz)
    parameter real flo0 = 420.00e6;  parameter real fmid0 = 482.50e6;  parameter real fhi0 = 545.00e6;
    parameter real flo1 = 513.75e6;  parameter real fmid1 = 576.25e6;  parameter real fhi1 = 638.75e6;
    parameter real flo2 = 607.50e6;  parameter real fmid2 = 670.00e6;  parameter real fhi2 = 732.50e6;
    parameter real flo3 = 701.25e6;  parameter real fmid3 = 763.75e6;  parameter real fhi3 = 826.25e6;
    parameter real flo4 = 795.00e6;  parameter real fmid4 = 857.50e6;  parameter real fhi4 = 920.00e6;
    parameter real flo5 = 888.75e6;  parameter real fmid5 = 951.25e6;  parameter real fhi5 = 1013.75e6;
    parameter real flo6 = 982.50e6;  parameter real fmid6 = 1045.00e6; parameter real fhi6 = 1107.50e6;
    parameter real flo7 = 1076.25e6; parameter real fmid7 = 1138.75e6; parameter real fhi7 = 1201.25e6;
    parameter real fmin = 50e6 from (0:inf);     // floor of f far outside the window

    parameter real vdd = 1.8 from (0:inf);       // CLK and band-bit logic level
    parameter real arate = 0.1 from (0:inf);     // amplitude pull-in, per radian of phase
    parameter real kclk = 10 from (0:inf);       // CLK = vdd/2*(1 + tanh(kclk*x)): about 50 ps edges
    parameter real phi0 = 0.0;                   // phase at t = 0 (rad); x = cos, y = sin
    parameter real nstep = 50 from (1:inf);      // time steps a cycle, at most
    parameter real tedge = 1e-12 from (0:inf);   // step at a rising CLK edge
    parameter real tnorm = 1e-12 from (0:inf);   // scales the state equations' currents (A*s/V)
    // bias start-up: after PD falls at ton, f rises as 1 - exp(-(t - ton)/tbias); 0 = always on
    parameter real tbias = 0 from [0:inf);
    parameter real ton = 0 from [0:inf);

    real v, u, h, b0, b1, b2, wk, fk, f, w, w0, r2, dphi, g;
    real flo, fmid, fhi, d1, d2;
    integer k;

    analog begin
        // band bits, smooth so that a band change is continuous
        b0 = 0.5*(1 + tanh((V(band0, gnd) - vdd/2)/0.02));
        b1 = 0.5*(1 + tanh((V(band1, gnd) - vdd/2)/0.02));
        b2 = 0.5*(1 + tanh((V(band2, gnd) - vdd/2)/0.02));

        v = V(vctrl, gnd);
        h = (vhi - vlo)/2;
        u = (v - (vlo + vhi)/2)/h;               // -1 at vlo, +1 at vhi
        f = 0;
        for (k = 0; k < 8; k = k + 1) begin
            case (k)
                0: begin flo = flo0; fmid = fmid0; fhi = fhi0; end
                1: begin flo = flo1; fmid = fmid1; fhi = fhi1; end
                2: begin flo = flo2; fmid = fmid2; fhi = fhi2; end
                3: begin flo = flo3; fmid = fmid3; fhi = fhi3; end
                4: begin flo = flo4; fmid = fmid4; fhi = fhi4; end
                5: begin flo = flo5; fmid = fmid5; fhi = fhi5; end
                6: begin flo = flo6; fmid = fmid6; fhi = fhi6; end
                default: begin flo = flo7; fmid = fmid7; fhi = fhi7; end
            endcase
            d1 = (fhi - flo)/2;                  // first-order coefficient in u
            d2 = (fhi + flo - 2*fmid)/2;         // second-order coefficient in u
            if (u > 1)
                fk = fhi + (u - 1)*(d1 + 2*d2);
            else if (u < -1)
                fk = flo + (u + 1)*(d1 - 2*d2);
            else
                fk = fmid + d1*u + d2*u*u;
            wk = ((k % 2) ? b0 : 1 - b0) * (((k/2) % 2) ? b1 : 1 - b1) * ((k/4) ? b2 : 1 - b2);
            f = f + wk*fk;
        end
        if (tbias > 0)
            g = ($abstime > ton) ? 1 - exp(-($abstime - ton)/tbias) : 0;
        else
            g = 1;
        f = max(f*g, fmin);
        w = `M_TWO_PI*f;
        w0 = `M_TWO_PI*fmid3;                    // scale of the amplitude term only

        r2 = V(x)*V(x) + V(y)*V(y);
        if ($abstime <= 0) begin
            // operating point: start on the circle at phase phi0
            I(x) <+ 1e-3*(V(x) - cos(phi0));
            I(y) <+ 1e-3*(V(y) - sin(phi0));
        end else begin
            I(x) <+ tnorm*(ddt(V(x)) + w*V(y) - arate*w0*V(x)*(1 - r2));
            I(y) <+ tnorm*(ddt(V(y)) - w*V(x) - arate*w0*V(y)*(1 - r2));
        end

        V(i, gnd) <+ V(x);
        V(q, gnd) <+ V(y);
        V(clk, gnd) <+ vdd/2*(1 + tanh(kclk*V(x)));

        // time to the next rising edge of CLK (phase 3*pi/2), and the step bound
        dphi = 1.5*`M_PI - atan2(V(y), V(x));
        if (dphi >= 2*`M_PI)
            dphi = dphi - 2*`M_PI;
        $bound_step(min(1/(nstep*f), max(tedge, 0.5*dphi/w)));
    end
endmodule
