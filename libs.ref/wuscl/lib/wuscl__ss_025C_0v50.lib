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
           VBN 0.444122 V (tail carries itail), VBP 0.100259 V (replica load drops the swing at itail).
           At rest: tail 2e-09 A, swing 0.19376 V (stated: 2e-09 A, 0.2 V).
           Internal energy: supply charge minus the static current, times VDD, split evenly between Y_P and Y_N.
           Tables assume the same load on both outputs (the pair always drives two equal nets). */
        wuscl_itail : 2e-09;
        wuscl_swing : 0.2;
        wuscl_vbn : 0.444122;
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
            /* 0.000503075 pF with A low, 0.00100281 pF with A high */
            capacitance : 0.00100281;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            /* 0.00100595 pF with A low, 0.000509875 pF with A high */
            capacitance : 0.00100595;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBN") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.00404079;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("VBP") {
            direction : input;
            /* bias input: no timing arcs */
            capacitance : 0.002272;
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
                    values ("119.809, 231.682, 671.902", \
                            "101.45, 211.06, 653.321", \
                            "92.9349, 203.23, 613.847", \
                            "49.1654, 97.4953, 580.662", \
                            "48.9777, 81.0456, 217.452");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.959, 220.919, 648.131", \
                            "125.319, 224.695, 648.085", \
                            "186.384, 276.412, 662.055", \
                            "413.15, 516.837, 874.233", \
                            "1321.66, 1370.5, 1800.35");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("115.96, 227.215, 667.02", \
                            "98.8887, 207.175, 648.501", \
                            "89.1718, 200.342, 609.943", \
                            "49, 95.7728, 577.179", \
                            "48.9385, 80.9762, 216.969");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("693.183, 1361.66, 3998.18", \
                            "659.12, 1351.92, 3997.83", \
                            "654.034, 1324.42, 3995.71", \
                            "832.761, 1435.24, 3987.31", \
                            "1822.93, 2296.51, 4557.17");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("119.809, 231.682, 671.902", \
                            "101.45, 211.06, 653.321", \
                            "92.9349, 203.23, 613.847", \
                            "49.1654, 97.4953, 580.662", \
                            "48.9777, 81.0456, 217.452");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("113.959, 220.919, 648.131", \
                            "125.319, 224.695, 648.085", \
                            "186.384, 276.412, 662.055", \
                            "413.15, 516.837, 874.233", \
                            "1321.66, 1370.5, 1800.35");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("115.96, 227.215, 667.02", \
                            "98.8887, 207.175, 648.501", \
                            "89.1718, 200.342, 609.943", \
                            "49, 95.7728, 577.179", \
                            "48.9385, 80.9762, 216.969");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("693.183, 1361.66, 3998.18", \
                            "659.12, 1351.92, 3997.83", \
                            "654.034, 1324.42, 3995.71", \
                            "832.761, 1435.24, 3987.31", \
                            "1822.93, 2296.51, 4557.17");
                }
            }
            internal_power () {
                related_pin : "A_P";
                rise_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.1196e-05, 2.52248e-05, 8.0709e-05", \
                            "-5.30229e-06, 8.63176e-06, 6.41519e-05", \
                            "-7.48901e-05, -6.27991e-05, -9.44824e-06", \
                            "-0.000337752, -0.00032986, -0.00028632", \
                            "-0.00136887, -0.00136563, -0.00134118");
                }
                fall_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.15221e-05, 2.5555e-05, 8.09773e-05", \
                            "-5.1594e-06, 8.9242e-06, 6.44965e-05", \
                            "-7.54049e-05, -6.31257e-05, -9.348e-06", \
                            "-0.000338006, -0.000330301, -0.000286903", \
                            "-0.00136892, -0.00136576, -0.00134158");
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
                    values ("115.96, 227.215, 667.02", \
                            "98.8887, 207.175, 648.501", \
                            "89.1718, 200.342, 609.943", \
                            "49, 95.7728, 577.179", \
                            "48.9385, 80.9762, 216.969");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("110.517, 217.272, 644.354", \
                            "123.132, 222.275, 644.349", \
                            "183.984, 274.333, 659.861", \
                            "411.436, 515.034, 872.46", \
                            "1321.94, 1369.27, 1798.85");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("119.809, 231.682, 671.902", \
                            "101.45, 211.06, 653.321", \
                            "92.9349, 203.23, 613.847", \
                            "49.1654, 97.4953, 580.662", \
                            "48.9777, 81.0456, 217.452");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("713.076, 1379.21, 4013.32", \
                            "672.857, 1367.12, 4012.26", \
                            "652.622, 1326.76, 4006.3", \
                            "831.365, 1434.31, 3987.14", \
                            "1820.93, 2295.2, 4556.42");
                }
            }
            timing () {
                related_pin : "A_P";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("115.96, 227.215, 667.02", \
                            "98.8887, 207.175, 648.501", \
                            "89.1718, 200.342, 609.943", \
                            "49, 95.7728, 577.179", \
                            "48.9385, 80.9762, 216.969");
                }
                rise_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("110.517, 217.272, 644.354", \
                            "123.132, 222.275, 644.349", \
                            "183.984, 274.333, 659.861", \
                            "411.436, 515.034, 872.46", \
                            "1321.94, 1369.27, 1798.85");
                }
                cell_fall ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("119.809, 231.682, 671.902", \
                            "101.45, 211.06, 653.321", \
                            "92.9349, 203.23, 613.847", \
                            "49.1654, 97.4953, 580.662", \
                            "48.9777, 81.0456, 217.452");
                }
                fall_transition ("wuscl_delay_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("713.076, 1379.21, 4013.32", \
                            "672.857, 1367.12, 4012.26", \
                            "652.622, 1326.76, 4006.3", \
                            "831.365, 1434.31, 3987.14", \
                            "1820.93, 2295.2, 4556.42");
                }
            }
            internal_power () {
                related_pin : "A_N";
                rise_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.15221e-05, 2.5555e-05, 8.09773e-05", \
                            "-5.1594e-06, 8.9242e-06, 6.44965e-05", \
                            "-7.54049e-05, -6.31257e-05, -9.348e-06", \
                            "-0.000338006, -0.000330301, -0.000286903", \
                            "-0.00136892, -0.00136576, -0.00134158");
                }
                fall_power ("wuscl_energy_5x3") {
                    index_1 ("20, 80, 320, 1280, 5120");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("1.1196e-05, 2.52248e-05, 8.0709e-05", \
                            "-5.30229e-06, 8.63176e-06, 6.41519e-05", \
                            "-7.48901e-05, -6.27991e-05, -9.44824e-06", \
                            "-0.000337752, -0.00032986, -0.00028632", \
                            "-0.00136887, -0.00136563, -0.00134118");
                }
            }
        }
    }
}
