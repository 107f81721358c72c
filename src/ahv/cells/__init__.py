"""Cell generators"""

from ahv.cells import buf, cmp32, cmp42, conb, fa, fill, ha, inv, tap

GENERATORS = {
    "ahv_inv_1": inv.build,
    "ahv_inv_4": inv.build_x4,
    "ahv_cmp32_1": cmp32.build,
    "ahv_cmp42_1": cmp42.build,
    "ahv_fa_1": fa.build,
    "ahv_ha_1": ha.build,
    "ahv_buf_1": buf.build,
    "ahv_buf_4": buf.build_x4,
    "ahv_conb_1": conb.build,
    "ahv_tap_1": tap.build,
    "ahv_fill_1": fill.build,
}
