library ("kit_ss_100C_1v40") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.4000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__clkinv_4") {
        pin ("A") {
            capacitance : 0.0072000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 1500.0000000;
            function : "(!A)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0400000000, 0.0600000000", \
                        "0.1100000000, 0.1300000000");
                }
                cell_rise ("del_1_2_2") {
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0300000000, 0.0500000000", \
                        "0.0900000000, 0.1200000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0200000000, 0.0700000000", \
                        "0.0300000000, 0.0800000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0200000000, 0.0800000000", \
                        "0.0300000000, 0.0900000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
