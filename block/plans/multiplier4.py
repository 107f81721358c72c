"""4 x 4 multiplier plan"""

# Module name
MODULE = "ahv_mult4_cc"

# Cell of each role
CELLS = {"inverter": "ahv_inv_1", "driver": "ahv_inv_4", "compressor": "ahv_cmp32_1", "full_adder": "ahv_fa_1",
         "half_adder": "ahv_ha_1", "compressor42": "ahv_cmp42_1", "buffer": "ahv_buf_1", "strong_buffer": "ahv_buf_4",
         "tie": "ahv_conb_1"}

# 3-2 cells taken in turn, so that the block uses both
ORDER = ["compressor", "full_adder"]

# Partial products of the 4 x 4 multiplier by column weight; ppI_J = a[I] & b[J] has weight 2^(I+J)
COLUMNS = {
    1: ["pp0_0"],
    2: ["pp0_1", "pp1_0"],
    4: ["pp0_2", "pp1_1", "pp2_0"],
    8: ["pp0_3", "pp1_2", "pp2_1", "pp3_0"],
    16: ["pp1_3", "pp2_2", "pp3_1"],
    32: ["pp2_3", "pp3_2"],
    64: ["pp3_3"],
}

# Bits left in each column, the two rows of the final adder
HEIGHT = 2
