/* corner-ordering test library, not a usable library */
library ("kitcheck_ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.000000000;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("kitcheck_inv") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("del_1_2") {
                    values ("0.025, 0.075");
                }
                cell_rise ("del_1_2") {
                    values ("0.050, 0.100");
                }
            }
        }
    }
}
