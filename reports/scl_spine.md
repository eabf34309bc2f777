# scl_spine -- routed block summary

Written by bin/block.tcl (make block) from the spec; numbers from build/block/.

| item | value |
|---|---|
| cells | 12 x scl_buf_1, rows used 6 of 6 |
| die | 29.42 x 29.26 um |
| router DRC violations | 0 |
| Magic drc(full) errors | 0 |
| KLayout sky130A_mr errors | 0 |
| LVS | match |

| corner | rc | path | max arrival (ns) | max slack (ns) |
|---|---|---|---|---|
| tt | nom | IN_P -> OUT0_P | 2611.8892 | 2388.1108 |
| tt | nom | IN_N -> OUT0_N | 2352.4129 | 2647.5871 |
| tt | nom | IN_P -> OUT1_P | 2076.1655 | 2923.8346 |
| tt | nom | IN_N -> OUT1_N | 2057.1941 | 2942.8059 |
| tt | nom | IN_P -> OUT2_P | 2177.2162 | 2822.7838 |
| tt | nom | IN_N -> OUT2_N | 2266.9916 | 2733.0085 |
| tt | nom | IN_P -> OUT3_P | 2362.3134 | 2637.6866 |
| tt | nom | IN_N -> OUT3_N | 2226.9322 | 2773.0678 |
| ss | max | IN_P -> OUT0_P | 2674.0937 | 2325.9063 |
| ss | max | IN_N -> OUT0_N | 2396.4327 | 2603.5674 |
| ss | max | IN_P -> OUT1_P | 2088.8124 | 2911.1876 |
| ss | max | IN_N -> OUT1_N | 2068.2747 | 2931.7253 |
| ss | max | IN_P -> OUT2_P | 2212.0847 | 2787.9153 |
| ss | max | IN_N -> OUT2_N | 2308.1232 | 2691.8768 |
| ss | max | IN_P -> OUT3_P | 2408.7168 | 2591.2833 |
| ss | max | IN_N -> OUT3_N | 2267.0984 | 2732.9016 |

| corner | worst setup slack (ns) | gates failed |
|---|---|---|
| tt | 2388.110840 | max_capacitance, max_fanout |
| ss | 2325.906250 | max_slew, max_capacitance, max_fanout |

| corner | check | pin | figure | limit |
|---|---|---|---|---|
| tt | max_capacitance | VBN | 0.051524 | 0.008000 |
| tt | max_capacitance | VBP | 0.035781 | 0.008000 |
| tt | max_capacitance | c3/Y_N | 0.008029 | 0.008000 |
| tt | max_fanout | VBN | 12 | 8 |
| tt | max_fanout | VBP | 12 | 8 |
| ss | max_slew | b0_0/A_N | 5244.961426 | 5120.000000 |
| ss | max_slew | b1_0/A_N | 5244.961426 | 5120.000000 |
| ss | max_slew | b2_0/A_N | 5244.961426 | 5120.000000 |
| ss | max_slew | b3_0/A_N | 5244.961426 | 5120.000000 |
| ss | max_slew | c3/Y_N | 5244.961426 | 5120.000000 |
| ss | max_capacitance | VBN | 0.057317 | 0.008000 |
| ss | max_capacitance | VBP | 0.035684 | 0.008000 |
| ss | max_capacitance | c3/Y_N | 0.010723 | 0.008000 |
| ss | max_capacitance | c3/Y_P | 0.009774 | 0.008000 |
| ss | max_fanout | VBN | 12 | 8 |
| ss | max_fanout | VBP | 12 | 8 |

Repeat run (same seed 42): DEF identical.
