"""gm/ID rows of the comparator and the interface cells."""

# (cell, device, model, current_A, gm_id, L_um, vds)
ROWS = [
    ("celbal_comparator", "XMINP", "sg13_hv_pmos", 2e-6, 15, 4, 0.8),
    ("celbal_comparator", "XMINN", "sg13_hv_pmos", 2e-6, 15, 4, 0.8),
    ("celbal_comparator", "XMDA", "sg13_hv_nmos", 1.11e-6, 5, 8, 0.8),
    ("celbal_comparator", "XMDB", "sg13_hv_nmos", 1.11e-6, 5, 8, 0.8),
    ("celbal_comparator", "XMXA", "sg13_hv_nmos", 0.89e-6, 5, 8, 0.8),
    ("celbal_comparator", "XMXB", "sg13_hv_nmos", 0.89e-6, 5, 8, 0.8),
    ("celbal_vddl_monitor", "XMSN", "sg13_hv_nmos", 0.45e-6, 10, 2, 0.8),
]
