# scl_spine -- routed block summary

Written by bin/block.tcl (make block) from the spec; numbers from build/block/.

| item | value |
|---|---|
| cells | 12 x scl_buf_1, rows used 6 of 6 |
| die | 29.42 x 29.26 um |
| router DRC violations | 0 |
| Magic drc(full) errors | 8 |
| KLayout sky130A_mr errors | 4 |
| LVS | match |

| corner | rc | path | max arrival (ns) | max slack (ns) |
|---|---|---|---|---|
| tt | nom | IN_P -> OUT0_P | 2520.4093 | -520.4092 |
| tt | nom | IN_N -> OUT0_N | 2334.0738 | -334.0738 |
| tt | nom | IN_P -> OUT1_P | 2079.9521 | -79.9521 |
| tt | nom | IN_N -> OUT1_N | 2076.7237 | -76.7236 |
| tt | nom | IN_P -> OUT2_P | 2293.8114 | -293.8114 |
| tt | nom | IN_N -> OUT2_N | 2242.0114 | -242.0113 |
| tt | nom | IN_P -> OUT3_P | 2188.4119 | -188.4118 |
| tt | nom | IN_N -> OUT3_N | 2163.6830 | -163.6829 |
| ss | max | IN_P -> OUT0_P | 2805.8810 | -805.8810 |
| ss | max | IN_N -> OUT0_N | 2620.0658 | -620.0658 |
| ss | max | IN_P -> OUT1_P | 2330.4218 | -330.4217 |
| ss | max | IN_N -> OUT1_N | 2326.5012 | -326.5011 |
| ss | max | IN_P -> OUT2_P | 2578.6670 | -578.6669 |
| ss | max | IN_N -> OUT2_N | 2531.5415 | -531.5415 |
| ss | max | IN_P -> OUT3_P | 2426.2659 | -426.2659 |
| ss | max | IN_N -> OUT3_N | 2399.0641 | -399.0640 |
