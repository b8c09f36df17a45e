/* delay tables of the cell delay tests, not a usable library */
library ("kitcheck_delays") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        index_1("0.01, 0.1, \
                 1.5");
        slew_derate_from_library : 0.5;
    }
    input_voltage ("GENERAL") {
        vih : 1.26;
        vil : 0.54;
        input_threshold_pct_rise : 70;
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;   /* trailing comment */
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000 ;
    slew_upper_threshold_pct_rise : \
        80.00000000;
    nom_voltage : 1.80;
    cell ("kitcheck_buf_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    values ("0.5, 1.5");
                }
            }
        }
    }
    cell (kitcheck_nand2_1) {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                rise_power ("power_2_2") {
                    values ("5.0, 5.0", "5.0, 5.0");
                }
            }
            timing () {
                related_pin : "A";
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.010, 0.030", \
                            "0.050, 0.110");
                }
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values("0.020, 0.040", \
                           "0.060, 0.140");
                }
                fall_transition ("del_2_2") {
                    values ("7.0, 7.0", "7.0, 7.0");
                }
                rise_transition ("del_2_2") {
                    values ("8.0, 8.0", "8.0, 8.0");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("scalar") {
                    values ("0.300");
                }
            }
        }
    }
    cell ("kitcheck_tiehi_1") {
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
    cell ("kitcheck_inv_1") {
        pin ("Y") {
            timing () {
                cell_fall ("del_2_2") {
                    values ("0.010, 0.030", \
                            "0.050, 0.1l0");
                }
            }
        }
    }
}
