"""Sizes of the current path: bias, DAC, output mirror, sink and its amplifier."""

# (cell, device, model, current_A, gm_id, L_um, vds)
ROWS = [
    # bias
    ("celbal_bias", "XMref", "sg13_hv_pmos", 2e-6, 4.9, 4, 0.3),
    ("celbal_bias", "XMrefc", "sg13_hv_pmos", 2e-6, 9.5, 1, 0.8),
    ("celbal_bias", "XMfeed", "sg13_hv_pmos", 2e-6, 5.0, 4, 1.65),
    ("celbal_bias", "XMnref", "sg13_hv_nmos", 1e-6, 8.0, 4, 0.8),
    ("celbal_bias", "XMncp", "sg13_hv_nmos", 1e-6, 8.0, 4, 1.65),
    ("celbal_bias", "XMcp", "sg13_hv_pmos", 1e-6, 2.5, 4, 1.65),
    ("celbal_bias", "XMcasn", "sg13_hv_nmos", 2e-6, 4.2, 8, 0.8),

    # DAC unit and cascode
    ("celbal_dac_array", "XMsrc0", "sg13_hv_pmos", 2e-6, 4.9, 4, 0.3),
    ("celbal_dac_array", "XMcas0", "sg13_hv_pmos", 2e-6, 9.5, 1, 1.65),

    # output mirror unit at code 31
    ("celbal_out_mirror", "XMmain", "sg13_hv_nmos", 2.48e-6, 11.8, 2, 0.3),

    # sink cascodes at code 31
    ("celbal_sink", "XMincas", "sg13_hv_nmos", 62e-6, 9.9, 1, 0.8),
    ("celbal_sink", "XMoutcas", "sg13_hv_nmos", 248e-6, 16.0, 0.45, 1.65),

    # amplifier
    ("celbal_sink_amp", "XMx", "sg13_hv_pmos", 2e-6, 16.3, 1, 0.3),
    ("celbal_sink_amp", "XMleft", "sg13_hv_nmos", 2e-6, 12.1, 2, 0.8),
    ("celbal_sink_amp", "XMturnp", "sg13_hv_pmos", 2e-6, 12.3, 1, 1.65),
]
