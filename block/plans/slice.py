"""Middle-column slice plan"""

# Module name
MODULE = "ahv_slice_c2_c3"

# Cell of each role
CELLS = {"inverter": "ahv_inv_1", "driver": "ahv_inv_4", "compressor": "ahv_cmp32_1"}

# Partial products of the 4 x 4 multiplier by column weight; ppI_J has weight 2^(I+J)
COLUMNS = {
    4: ["pp0_2", "pp1_1", "pp2_0"],
    8: ["pp0_3", "pp1_2", "pp2_1", "pp3_0"],
}

# Bits left in each column, the two rows of the final adder
HEIGHT = 2
