// regs: register block of alaquad_ctrl (REF domain port).
//
// Map (addr: name, bits, reset value):
//   0 CTRL    [0] enable (1)  [1] restart, write 1 (reads 0)  [2] retrim, write 1 (reads 0)
//             [3] band_ovr (0)  [4] trim_ovr (0)  [5] pump_ovr (0)
//   1 NDIV    [4:0] N (15), 12..16; an accepted write restarts the band search
//   2 BAND    write [2:0] override band (0); read [2:0] BAND in use, [6:4] override band
//   3 TRIM    write [5:0] override k, signed (0), [6] override half (0); read [5:0] k in use,
//             [6] QHALF in use (k sets both banks: QTRIM = 16 + ceil(k/2), ITRIM = 16 - floor(k/2),
//             clamped to 0..31)
//   4 PUMP    write [2:0] override ICP (3), [6:4] trim added to the table, -4..+3 (0);
//             read [2:0] ICP in use, [6:4] trim
//   5 STATUS  read [0] locked [1] loss_of_lock [2] band_fail [3] qcal_fail [4] ref_lost
//             [5] bad_write; write 1 clears [1], [4], [5] (sticky); [0], [2], [3] ignore writes
//   6 LOCKWIN [2:0] lock tolerance, FB counts a 64-cycle window (1), 1..4; loss beyond tol + 1
//   7 STATE   read [3:0] sequencer state; read only
// A write of a value out of range (N outside 12..16, LOCKWIN outside 1..4, a reserved bit
// set, a read-only or unused address) is refused: the old value stays and bad_write is set.
// Every 6-bit k (-32..31) is accepted; TRIM's bit 7 is reserved.
`timescale 1ns / 1ps
module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    // control
    output logic       enable,
    output logic       restart,     // pulse
    output logic       retrim,      // pulse
    output logic       band_ovr,
    output logic       trim_ovr,
    output logic       pump_ovr,
    output logic [4:0] n,
    output logic [2:0] band_val,
    output logic [5:0] trim_val,    // override k, two's complement
    output logic       half_val,
    output logic [2:0] pump_val,
    output logic [2:0] pump_trim,
    output logic [2:0] lockwin,
    // status in
    input  logic       locked,
    input  logic       band_fail,
    input  logic       qcal_fail,
    input  logic       lol_set,     // pulse: lock lost
    input  logic       rl_set,      // pulse: REF was lost
    input  logic [2:0] band,
    input  logic [5:0] qk,          // k in use
    input  logic       qhalf,
    input  logic [2:0] icp,
    input  logic [3:0] state,
    // sticky status out
    output logic       loss_of_lock,
    output logic       ref_lost,
    output logic       bad_write
);
    logic ok;   // the write in progress is in range
    always_comb begin
        case (addr)
            4'd0:    ok = (wdata[7:6] == 2'b00);
            4'd1:    ok = (wdata[7:5] == 3'b000) && (wdata[4:0] >= 5'd12) && (wdata[4:0] <= 5'd16);
            4'd2:    ok = (wdata[7:3] == 5'b00000);
            4'd3:    ok = (wdata[7] == 1'b0);
            4'd4:    ok = (wdata[7] == 1'b0) && (wdata[3] == 1'b0);
            4'd5:    ok = (wdata[7:6] == 2'b00);
            4'd6:    ok = (wdata[7:3] == 5'b00000) && (wdata[2:0] >= 3'd1) && (wdata[2:0] <= 3'd4);
            default: ok = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable       <= 1'b1;
            restart      <= 1'b0;
            retrim       <= 1'b0;
            band_ovr     <= 1'b0;
            trim_ovr     <= 1'b0;
            pump_ovr     <= 1'b0;
            n            <= 5'd15;
            band_val     <= 3'd0;
            trim_val     <= 6'd0;
            half_val     <= 1'b0;
            pump_val     <= 3'd3;
            pump_trim    <= 3'd0;
            lockwin      <= 3'd1;
            loss_of_lock <= 1'b0;
            ref_lost     <= 1'b0;
            bad_write    <= 1'b0;
        end else begin
            restart <= 1'b0;
            retrim  <= 1'b0;
            if (lol_set) loss_of_lock <= 1'b1;
            if (rl_set) ref_lost <= 1'b1;
            if (we && !ok) bad_write <= 1'b1;
            if (we && ok) begin
                case (addr)
                    4'd0: begin
                        enable   <= wdata[0];
                        restart  <= wdata[1];
                        retrim   <= wdata[2];
                        band_ovr <= wdata[3];
                        trim_ovr <= wdata[4];
                        pump_ovr <= wdata[5];
                    end
                    4'd1: begin
                        n       <= wdata[4:0];
                        restart <= 1'b1;
                    end
                    4'd2: band_val <= wdata[2:0];
                    4'd3: begin
                        trim_val <= wdata[5:0];
                        half_val <= wdata[6];
                    end
                    4'd4: begin
                        pump_val  <= wdata[2:0];
                        pump_trim <= wdata[6:4];
                    end
                    4'd5: begin
                        if (wdata[1] && !lol_set) loss_of_lock <= 1'b0;
                        if (wdata[4] && !rl_set) ref_lost <= 1'b0;
                        if (wdata[5]) bad_write <= 1'b0;
                    end
                    4'd6: lockwin <= wdata[2:0];
                    default: ;
                endcase
            end
        end

    always_comb begin
        case (addr)
            4'd0:    rdata = {2'b00, pump_ovr, trim_ovr, band_ovr, 2'b00, enable};
            4'd1:    rdata = {3'b000, n};
            4'd2:    rdata = {1'b0, band_val, 1'b0, band};
            4'd3:    rdata = {1'b0, qhalf, qk};
            4'd4:    rdata = {1'b0, pump_trim, 1'b0, icp};
            4'd5:    rdata = {2'b00, bad_write, ref_lost, qcal_fail, band_fail, loss_of_lock, locked};
            4'd6:    rdata = {5'b00000, lockwin};
            4'd7:    rdata = {4'b0000, state};
            default: rdata = 8'h00;
        endcase
    end
endmodule
