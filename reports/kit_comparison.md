# Kit comparison

Ours: `yabis_typ_1p20V_25C.lib` (yabis_typ_1p20V_25C). Kit: `sg13g2_stdcell_typ_1p20V_25C.lib` (sg13g2_stdcell_typ_1p20V_25C).

Each entry: ours / kit = ratio. Delays at input transition 0.3294 ns and load 0.0648 pF (middle entries of index_1 and index_2), mean over the arcs both cells have. Input cap: mean over input pins. Leakage: cell_leakage_power.

| ours | kit | area (um2) | cell_rise (ns) | cell_fall (ns) | input cap (pF) | leakage (pW) |
|---|---|---|---|---|---|---|
| yb_inv_1 | sg13g2_inv_1 | 5.443 / 5.443 = 1.000 | 0.3334 / 0.3633 = 0.918 | 0.3025 / 0.3372 = 0.897 | 0.003646 / 0.002867 = 1.271 | 47.38 / 63 = 0.752 |
| yb_nand2_1 | sg13g2_nand2_1 | 7.258 / 7.258 = 1.000 | 0.3391 / 0.3676 = 0.922 | 0.4159 / 0.4468 = 0.931 | 0.003647 / 0.002932 = 1.244 | 58.58 / 81.25 = 0.721 |
| **mean ratio** |  | 1.000 | 0.920 | 0.914 | 1.258 | 0.737 |
| geometric mean |  | 1.000 | 0.920 | 0.914 | 1.257 | 0.736 |
