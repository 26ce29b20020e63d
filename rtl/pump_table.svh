// Pump table: the charge pump's setting ICP[2:0] for each band, one fixed table for every corner.
// A fast part locks in a low band, where Kvco is high, so the table follows the band, not the
// corner. Included by alaquad_ctrl; the benches read the same eight codes (alaquad/pumptable.py).
// ICP code to pump current: Icp = 35 uA + 5 uA x ICP (35..70 uA; code 3 = 50 uA, the design
// point), see spice/cp.spice.
// Codes from `python3 model/alaquad_model.py --choose-table` on the model bench's fits at tt, ss
// and ff (signoff sim ... model, 2026-12-20): ugb 1.41..2.11 MHz, margin >= 61 deg and
// Icp x Kvco within -37..+30 % of 50 uA x 150 MHz/V for every band at all three corners.
// band:                                    0      1      2      3      4      5      6      7
localparam logic [2:0] PUMP_TABLE [0:7] = '{3'd0,  3'd1,  3'd2,  3'd3,  3'd4,  3'd5,  3'd6,  3'd7};
