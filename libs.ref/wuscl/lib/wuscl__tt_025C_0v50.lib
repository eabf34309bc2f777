/* wuscl__tt_025C_0v50 -- wuscl STSCL cells, corner tt: models tt, 25 C, VDD 0.50 V.
   Written by wuscl::char (tcl/char.tcl) from the extracted netlists; regenerate with `make char`, do not edit.
   Signals swing between VDD and VDD-swing.  Every delay is measured from the input differential
   crossing (A_P=A_N) to the output crossing (Y_P=Y_N), which for a symmetric swing sits at
   VDD - swing/2; transitions are 20-80 % of the stated swing on each node.  The thresholds
   below state those levels in percent of VDD, the way OpenSTA reads them. */
library ("wuscl__tt_025C_0v50") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 0.5;
    operating_conditions ("tt_025C_0v50") {
        process : 1.0;
        temperature : 25;
        voltage : 0.5;
    }
    default_operating_conditions : "tt_025C_0v50";
    voltage_map ("VPWR", 0.5);
    voltage_map ("VPB", 0.5);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    /* swing 0.2 V: crossing at 0.4 V, slews between
       0.34 V and 0.46 V */
    input_threshold_pct_rise : 80;
    output_threshold_pct_rise : 80;
    slew_lower_threshold_pct_rise : 68;
    slew_upper_threshold_pct_rise : 92;
    input_threshold_pct_fall : 80;
    output_threshold_pct_fall : 80;
    slew_lower_threshold_pct_fall : 68;
    slew_upper_threshold_pct_fall : 92;
    slew_derate_from_library : 1.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    define ("wuscl_itail", "cell", "float");
    define ("wuscl_swing", "cell", "float");
    define ("wuscl_vbn", "cell", "float");
    define ("wuscl_vbp", "cell", "float");
    define ("wuscl_itail_measured", "cell", "float");
    define ("wuscl_swing_measured", "cell", "float");
    lu_table_template ("wuscl_delay_5x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("20, 80, 320, 1280, 5120");
        index_2 ("0.0005, 0.002, 0.008");
    }
    power_lut_template ("wuscl_energy_5x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("20, 80, 320, 1280, 5120");
        index_2 ("0.0005, 0.002, 0.008");
    }
    cell ("scl_buf_1") {
        /* from build/cells/scl_buf_1/scl_buf_1.pex.spice, one ngspice session; ideal replica bias at this corner:
           VBN 0.408635 V (tail carries itail), VBP 0.171056 V (replica load drops the swing at itail).
           At rest: tail 2e-09 A, swing 0.194003 V (stated: 2e-09 A, 0.2 V).
           Internal energy: supply charge minus the static current, times VDD, split evenly between Y_P and Y_N.
           Tables assume the same load on both outputs (the pair always drives two equal nets). */
        wuscl_itail : 2e-09;
        wuscl_swing : 0.2;
        wuscl_vbn : 0.408635;
        wuscl_vbp : 0.171056;
        wuscl_itail_measured : 2e-09;
        wuscl_swing_measured : 0.194003;
        area : 11.2608;
        cell_leakage_power : 1;
        leakage_power () {
            when : "A_P&!A_N";
            related_pg_pin : "VPWR";
            value : 1;
        }
        leakage_power () {
            when : "!A_P&A_N";
            related_pg_pin : "VPWR";
            value : 1;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A_P") {
            direction : input;
            /* 0.000508899 pF with A low, 0.000487864 pF with A high */
            capacitance : 0.000508899;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            /* 0.000488012 pF with A low, 0.000516056 pF with A high */
            capacitance : 0.000516056;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBN") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00362964;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBP") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00234966;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y_P") {
            direction : output;
            function : "A_P";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A_P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.839, 233.977, 688.114", \
                            "91.7956, 205.398, 665.602", \
                            "105.503, 203.858, 636.303", \
                            "75.3727, 210.608, 674.568", \
                            "58.5887, 110.212, 586.816");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.28, 223.175, 661.865", \
                            "125.533, 225.774, 661.817", \
                            "224.808, 290.614, 670.268", \
                            "606.996, 629.461, 872.932", \
                            "2100.05, 1997.04, 2102.77");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.478, 228.766, 682.394", \
                            "89.444, 201.133, 659.984", \
                            "102.25, 201.223, 631.954", \
                            "73.5357, 207.347, 671.382", \
                            "58.4691, 109.881, 583.785");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("707.963, 1423.88, 4226.78", \
                            "610.903, 1387.81, 4226.89", \
                            "531.058, 1296.25, 4213.72", \
                            "781.48, 1441.61, 4182.96", \
                            "2448.06, 2882.35, 5084.31");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.839, 233.977, 688.114", \
                            "91.7956, 205.398, 665.602", \
                            "105.503, 203.858, 636.303", \
                            "75.3727, 210.608, 674.568", \
                            "58.5887, 110.212, 586.816");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.28, 223.175, 661.865", \
                            "125.533, 225.774, 661.817", \
                            "224.808, 290.614, 670.268", \
                            "606.996, 629.461, 872.932", \
                            "2100.05, 1997.04, 2102.77");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.478, 228.766, 682.394", \
                            "89.444, 201.133, 659.984", \
                            "102.25, 201.223, 631.954", \
                            "73.5357, 207.347, 671.382", \
                            "58.4691, 109.881, 583.785");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("707.963, 1423.88, 4226.78", \
                            "610.903, 1387.81, 4226.89", \
                            "531.058, 1296.25, 4213.72", \
                            "781.48, 1441.61, 4182.96", \
                            "2448.06, 2882.35, 5084.31");
                }
            }
            internal_power () {
                related_pin : "A_P";
                rise_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("4.64146e-07, 2.18839e-06, 8.98161e-06", \
                            "-1.70568e-06, 4.89556e-08, 6.89053e-06", \
                            "-1.21811e-05, -1.0775e-05, -4.16443e-06", \
                            "-5.11635e-05, -5.06117e-05, -4.58298e-05", \
                            "-0.000203693, -0.000203743, -0.000202757");
                }
                fall_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("2.28644e-06, 3.99365e-06, 1.07022e-05", \
                            "1.07332e-07, 1.86071e-06, 8.63179e-06", \
                            "-1.05136e-05, -9.06098e-06, -2.45135e-06", \
                            "-4.95236e-05, -4.90049e-05, -4.42244e-05", \
                            "-0.000202038, -0.0002021, -0.000201194");
                }
            }
        }
        pin ("Y_N") {
            direction : output;
            function : "A_N";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A_N";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.478, 228.766, 682.394", \
                            "89.444, 201.133, 659.984", \
                            "102.25, 201.223, 631.954", \
                            "73.5357, 207.347, 671.382", \
                            "58.4691, 109.881, 583.785");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("109.859, 219.466, 657.985", \
                            "124.436, 224.055, 657.982", \
                            "225.654, 292.061, 668.733", \
                            "612.509, 633.574, 874.385", \
                            "2108.7, 2004.18, 2106.99");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.839, 233.977, 688.114", \
                            "91.7956, 205.398, 665.602", \
                            "105.503, 203.858, 636.303", \
                            "75.3727, 210.608, 674.568", \
                            "58.5887, 110.212, 586.816");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("742.71, 1455.02, 4254.11", \
                            "642.567, 1417.88, 4254.58", \
                            "538.014, 1313.67, 4239.95", \
                            "776.328, 1436.19, 4193.48", \
                            "2444.02, 2876.67, 5079.52");
                }
            }
            timing () {
                related_pin : "A_P";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.478, 228.766, 682.394", \
                            "89.444, 201.133, 659.984", \
                            "102.25, 201.223, 631.954", \
                            "73.5357, 207.347, 671.382", \
                            "58.4691, 109.881, 583.785");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("109.859, 219.466, 657.985", \
                            "124.436, 224.055, 657.982", \
                            "225.654, 292.061, 668.733", \
                            "612.509, 633.574, 874.385", \
                            "2108.7, 2004.18, 2106.99");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.839, 233.977, 688.114", \
                            "91.7956, 205.398, 665.602", \
                            "105.503, 203.858, 636.303", \
                            "75.3727, 210.608, 674.568", \
                            "58.5887, 110.212, 586.816");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("742.71, 1455.02, 4254.11", \
                            "642.567, 1417.88, 4254.58", \
                            "538.014, 1313.67, 4239.95", \
                            "776.328, 1436.19, 4193.48", \
                            "2444.02, 2876.67, 5079.52");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("2.28644e-06, 3.99365e-06, 1.07022e-05", \
                            "1.07332e-07, 1.86071e-06, 8.63179e-06", \
                            "-1.05136e-05, -9.06098e-06, -2.45135e-06", \
                            "-4.95236e-05, -4.90049e-05, -4.42244e-05", \
                            "-0.000202038, -0.0002021, -0.000201194");
                }
                fall_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("4.64146e-07, 2.18839e-06, 8.98161e-06", \
                            "-1.70568e-06, 4.89556e-08, 6.89053e-06", \
                            "-1.21811e-05, -1.0775e-05, -4.16443e-06", \
                            "-5.11635e-05, -5.06117e-05, -4.58298e-05", \
                            "-0.000203693, -0.000203743, -0.000202757");
                }
            }
        }
    }
}
