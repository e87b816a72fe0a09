# Wires of the drawn top

Written by `make top-wires` (doc/top_wires.py) from `signoff extract` of gm_cell, cap_bank1, cap_bank2 and biquad_core; do not edit. Each node's capacitance in the extraction of the whole macro, less what the leaves' own extractions put on the ports that it joins, is what the top's wires add.

| Node | Whole macro (fF) | Leaf ports (fF) | Top's wires (fF) | Estimate (fF) |
|---|---|---|---|---|
| n1p | 389.5 | 326.3 | 63.1 | 63 |
| n1n | 389.2 | 326.6 | 62.5 | 63 |
| OUTP | 293.2 | 226.6 | 66.6 | 66 |
| OUTN | 293.2 | 226.7 | 66.6 | 66 |
