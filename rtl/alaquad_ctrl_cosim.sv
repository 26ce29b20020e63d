// alaquad_ctrl_cosim: alaquad_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng").
//
// One input and one output vector of fixed layout (the model's d_cosim instance):
//   din[0] rst_n  din[1] ref  din[2] fb  din[3] hi  din[4] lo  din[5] qcmp
//   dout[0] en  [1] pd  [2] preset  [3] settle  [6:4] band  [11:7] n  [16:12] qtrim
//   [17] qhalf  [20:18] icp  [21] qclk  [22] locked  [23] loss_of_lock  [24] band_fail
//   [25] qcal_fail  [26] ref_lost  [31:27] itrim
// (itrim, the I tap buffer's bank, was appended after ref_lost so that the older bits keep
// their places.)
// The register port is tied off: the registers keep their reset values (enable, N = 15).
// The timing parameters pass through with the product's values unless set.
`timescale 1ns / 1ps
module alaquad_ctrl_cosim #(
    parameter int T_BIAS  = 100,
    parameter int T_STEP  = 15,
    parameter int N_COUNT = 128,
    parameter int T_LOCK  = 500,
    parameter int WIN     = 64,
    parameter int NWIN    = 4,
    parameter int T_QWAIT = 8,
    parameter int T_QCLK  = 3
) (
    input  logic [5:0]  din,
    output logic [31:0] dout
);
    alaquad_ctrl #(
        .T_BIAS(T_BIAS), .T_STEP(T_STEP), .N_COUNT(N_COUNT), .T_LOCK(T_LOCK),
        .WIN(WIN), .NWIN(NWIN), .T_QWAIT(T_QWAIT), .T_QCLK(T_QCLK)
    ) u_ctrl (
        .ref_clk     (din[1]),
        .rst_n       (din[0]),
        .fb          (din[2]),
        .hi          (din[3]),
        .lo          (din[4]),
        .qcmp        (din[5]),
        .addr        (4'd0),
        .wdata       (8'd0),
        .we          (1'b0),
        .rdata       (),
        .en          (dout[0]),
        .pd          (dout[1]),
        .preset      (dout[2]),
        .settle      (dout[3]),
        .band        (dout[6:4]),
        .n           (dout[11:7]),
        .qtrim       (dout[16:12]),
        .qhalf       (dout[17]),
        .itrim       (dout[31:27]),
        .icp         (dout[20:18]),
        .qclk        (dout[21]),
        .locked      (dout[22]),
        .loss_of_lock(dout[23]),
        .band_fail   (dout[24]),
        .qcal_fail   (dout[25]),
        .ref_lost    (dout[26])
    );
endmodule
