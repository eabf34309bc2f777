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
    lu_table_template ("wuscl_delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("20, 80, 320");
        index_2 ("0.0005, 0.002, 0.008");
    }
    power_lut_template ("wuscl_energy_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("20, 80, 320");
        index_2 ("0.0005, 0.002, 0.008");
    }
    cell ("scl_buf_1") {
        /* from build/cells/scl_buf_1/scl_buf_1.pex.spice, one ngspice session; ideal replica bias at this corner:
           VBN 0.406669 V (tail carries itail), VBP 0.171056 V (replica load drops the swing at itail).
           At rest: tail 2e-09 A, swing 0.194003 V (stated: 2e-09 A, 0.2 V).
           Internal energy: supply charge minus the static current, times VDD, split evenly between Y_P and Y_N.
           Tables assume the same load on both outputs (the pair always drives two equal nets). */
        wuscl_itail : 2e-09;
        wuscl_swing : 0.2;
        wuscl_vbn : 0.406669;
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
            /* 0.000508907 pF with A low, 0.000489165 pF with A high */
            capacitance : 0.000508907;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            /* 0.000488664 pF with A low, 0.000515681 pF with A high */
            capacitance : 0.000515681;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBN") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00377034;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBP") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00234992;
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
                cell_rise ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.873, 234.045, 688.236", \
                            "91.7099, 205.085, 665.471", \
                            "105.185, 203.394, 635.427");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.374, 223.279, 661.98", \
                            "125.592, 225.851, 661.927", \
                            "225.188, 291.238, 670.428");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.345, 228.625, 682.288", \
                            "89.2662, 200.655, 659.639", \
                            "101.835, 200.674, 630.929");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("706.932, 1423.23, 4225.59", \
                            "607.886, 1385.83, 4225.7", \
                            "524.576, 1292.23, 4211.51");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.873, 234.045, 688.236", \
                            "91.7099, 205.085, 665.471", \
                            "105.185, 203.394, 635.427");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.374, 223.279, 661.98", \
                            "125.592, 225.851, 661.927", \
                            "225.188, 291.238, 670.428");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.345, 228.625, 682.288", \
                            "89.2662, 200.655, 659.639", \
                            "101.835, 200.674, 630.929");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("706.932, 1423.23, 4225.59", \
                            "607.886, 1385.83, 4225.7", \
                            "524.576, 1292.23, 4211.51");
                }
            }
            internal_power () {
                related_pin : "A_P";
                rise_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("4.3854e-07, 2.18298e-06, 9.04785e-06", \
                            "-1.74625e-06, 2.70645e-08, 6.9423e-06", \
                            "-1.23695e-05, -1.09537e-05, -4.27772e-06");
                }
                fall_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("2.34277e-06, 4.069e-06, 1.085e-05", \
                            "1.46085e-07, 1.9194e-06, 8.76526e-06", \
                            "-1.06347e-05, -9.16716e-06, -2.48593e-06");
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
                cell_rise ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.345, 228.625, 682.288", \
                            "89.2662, 200.655, 659.639", \
                            "101.835, 200.674, 630.929");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("109.862, 219.468, 657.986", \
                            "124.456, 224.105, 657.983", \
                            "225.997, 292.738, 668.892");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.873, 234.045, 688.236", \
                            "91.7099, 205.085, 665.471", \
                            "105.185, 203.394, 635.427");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("743.819, 1456.26, 4254.58", \
                            "641.794, 1417.82, 4255.08", \
                            "532.494, 1310.97, 4239.33");
                }
            }
            timing () {
                related_pin : "A_P";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.345, 228.625, 682.288", \
                            "89.2662, 200.655, 659.639", \
                            "101.835, 200.674, 630.929");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("109.862, 219.468, 657.986", \
                            "124.456, 224.105, 657.983", \
                            "225.997, 292.738, 668.892");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("117.873, 234.045, 688.236", \
                            "91.7099, 205.085, 665.471", \
                            "105.185, 203.394, 635.427");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("743.819, 1456.26, 4254.58", \
                            "641.794, 1417.82, 4255.08", \
                            "532.494, 1310.97, 4239.33");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("2.34277e-06, 4.069e-06, 1.085e-05", \
                            "1.46085e-07, 1.9194e-06, 8.76526e-06", \
                            "-1.06347e-05, -9.16716e-06, -2.48593e-06");
                }
                fall_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("4.3854e-07, 2.18298e-06, 9.04785e-06", \
                            "-1.74625e-06, 2.70645e-08, 6.9423e-06", \
                            "-1.23695e-05, -1.09537e-05, -4.27772e-06");
                }
            }
        }
    }
}
