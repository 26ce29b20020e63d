// Pump table: the charge pump's setting ICP[2:0] for each band, one fixed table for every corner.
// A fast part locks in a low band, where Kvco is high, so the table follows the band, not the
// corner. Included by alaquad_ctrl; the benches read the same eight codes (alaquad/pumptable.py).
// ICP code to pump current: Icp = 35 uA + 5 uA x ICP (35..70 uA; code 3 = 50 uA, the design
// point), see spice/cp.spice.
// band:                                    0      1      2      3      4      5      6      7
localparam logic [2:0] PUMP_TABLE [0:7] = '{3'd3,  3'd3,  3'd3,  3'd3,  3'd3,  3'd3,  3'd3,  3'd3};
