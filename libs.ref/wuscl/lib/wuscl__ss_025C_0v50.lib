/* wuscl__ss_025C_0v50 -- wuscl STSCL cells, corner ss: models ss, 25 C, VDD 0.50 V.
   Written by wuscl::char (tcl/char.tcl) from the extracted netlists; regenerate with `make char`, do not edit.
   Signals swing between VDD and VDD-swing.  Every delay is measured from the input differential
   crossing (A_P=A_N) to the output crossing (Y_P=Y_N), which for a symmetric swing sits at
   VDD - swing/2; transitions are 20-80 % of the stated swing on each node.  The thresholds
   below state those levels in percent of VDD, the way OpenSTA reads them. */
library ("wuscl__ss_025C_0v50") {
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
    operating_conditions ("ss_025C_0v50") {
        process : 1.0;
        temperature : 25;
        voltage : 0.5;
    }
    default_operating_conditions : "ss_025C_0v50";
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
           VBN 0.441392 V (tail carries itail), VBP 0.100259 V (replica load drops the swing at itail).
           At rest: tail 2e-09 A, swing 0.19376 V (stated: 2e-09 A, 0.2 V).
           Internal energy: supply charge minus the static current, times VDD, split evenly between Y_P and Y_N.
           Tables assume the same load on both outputs (the pair always drives two equal nets). */
        wuscl_itail : 2e-09;
        wuscl_swing : 0.2;
        wuscl_vbn : 0.441392;
        wuscl_vbp : 0.100259;
        wuscl_itail_measured : 2e-09;
        wuscl_swing_measured : 0.19376;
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
            /* 0.000503092 pF with A low, 0.00100876 pF with A high */
            capacitance : 0.00100876;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            /* 0.00101129 pF with A low, 0.000510345 pF with A high */
            capacitance : 0.00101129;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBN") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00418553;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBP") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00227032;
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
                    values ("119.87, 231.688, 671.675", \
                            "101.461, 210.956, 653.018", \
                            "92.8593, 203.131, 613.383");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("114.058, 221.026, 648.247", \
                            "125.384, 224.776, 648.198", \
                            "186.338, 276.508, 662.168");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("115.886, 227.063, 666.625", \
                            "98.8117, 206.94, 648.04", \
                            "88.9851, 200.154, 609.359");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("690.387, 1356.69, 3984.08", \
                            "656.027, 1346.72, 3983.73", \
                            "651.121, 1319.29, 3981.61");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("119.87, 231.688, 671.675", \
                            "101.461, 210.956, 653.018", \
                            "92.8593, 203.131, 613.383");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("114.058, 221.026, 648.247", \
                            "125.384, 224.776, 648.198", \
                            "186.338, 276.508, 662.168");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("115.886, 227.063, 666.625", \
                            "98.8117, 206.94, 648.04", \
                            "88.9851, 200.154, 609.359");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("690.387, 1356.69, 3984.08", \
                            "656.027, 1346.72, 3983.73", \
                            "651.121, 1319.29, 3981.61");
                }
            }
            internal_power () {
                related_pin : "A_P";
                rise_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.13769e-05, 2.5588e-05, 8.17989e-05", \
                            "-5.16566e-06, 8.9552e-06, 6.52071e-05", \
                            "-7.49733e-05, -6.27077e-05, -8.64939e-06");
                }
                fall_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.16699e-05, 2.5889e-05, 8.20379e-05", \
                            "-5.05974e-06, 9.21439e-06, 6.55207e-05", \
                            "-7.55445e-05, -6.30861e-05, -8.58681e-06");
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
                    values ("115.886, 227.063, 666.625", \
                            "98.8117, 206.94, 648.04", \
                            "88.9851, 200.154, 609.359");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("110.52, 217.274, 644.358", \
                            "123.134, 222.293, 644.354", \
                            "183.858, 274.366, 659.926");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("119.87, 231.688, 671.675", \
                            "101.461, 210.956, 653.018", \
                            "92.8593, 203.131, 613.383");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("711.327, 1375.17, 4000.04", \
                            "670.646, 1362.78, 3998.96", \
                            "649.936, 1321.99, 3992.83");
                }
            }
            timing () {
                related_pin : "A_P";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("115.886, 227.063, 666.625", \
                            "98.8117, 206.94, 648.04", \
                            "88.9851, 200.154, 609.359");
                }
                rise_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("110.52, 217.274, 644.358", \
                            "123.134, 222.293, 644.354", \
                            "183.858, 274.366, 659.926");
                }
                cell_fall ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("119.87, 231.688, 671.675", \
                            "101.461, 210.956, 653.018", \
                            "92.8593, 203.131, 613.383");
                }
                fall_transition ("wuscl_delay_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("711.327, 1375.17, 4000.04", \
                            "670.646, 1362.78, 3998.96", \
                            "649.936, 1321.99, 3992.83");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.16699e-05, 2.5889e-05, 8.20379e-05", \
                            "-5.05974e-06, 9.21439e-06, 6.55207e-05", \
                            "-7.55445e-05, -6.30861e-05, -8.58681e-06");
                }
                fall_power ("wuscl_energy_3x3") {
                    index_1 ("20, 80, 320");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.13769e-05, 2.5588e-05, 8.17989e-05", \
                            "-5.16566e-06, 8.9552e-06, 6.52071e-05", \
                            "-7.49733e-05, -6.27077e-05, -8.64939e-06");
                }
            }
        }
    }
}
