library ("small_ss_100C_1v40") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "ff");
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.4000000000;
    input_threshold_pct_fall : 48.000000000;
    input_threshold_pct_rise : 52.000000000;
    output_threshold_pct_fall : 47.000000000;
    output_threshold_pct_rise : 53.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 11.260800000;
        pin ("A") {
            capacitance : 6.5810000000;
            direction : "input";
            fall_capacitance : 6.3070000000;
            rise_capacitance : 6.8540000000;
        }
        pin ("X") {
            direction : "output";
            max_capacitance : 1500.0000000;
            function : "(A)";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("10.000000000, 100.00000000");
                    index_2("1.0000000000, 10.000000000, 100.00000000");
                    values("211.00000000, 212.00000000, 213.00000000", \
                        "221.00000000, 222.00000000, 223.00000000");
                }
                cell_rise ("del_1_2_3") {
                    index_1("10.000000000, 100.00000000");
                    index_2("1.0000000000, 10.000000000, 100.00000000");
                    values("111.00000000, 112.00000000, 113.00000000", \
                        "121.00000000, 122.00000000, 123.00000000");
                }
                fall_transition ("del_1_2_3") {
                    index_1("10.000000000, 100.00000000");
                    index_2("1.0000000000, 10.000000000, 100.00000000");
                    values("411.00000000, 412.00000000, 413.00000000", \
                        "421.00000000, 422.00000000, 423.00000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_3") {
                    index_1("10.000000000, 100.00000000");
                    index_2("1.0000000000, 10.000000000, 100.00000000");
                    values("311.00000000, 312.00000000, 313.00000000", \
                        "321.00000000, 322.00000000, 323.00000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200000;
        pin ("CLK") {
            capacitance : 1.6170000000;
            clock : "true";
            direction : "input";
            fall_capacitance : 1.5640000000;
            rise_capacitance : 1.6700000000;
        }
        pin ("D") {
            capacitance : 1.5060000000;
            clock : "false";
            direction : "input";
            fall_capacitance : 1.5340000000;
            rise_capacitance : 1.4780000000;
            timing () {
                rise_constraint ("vio_2_2_1") {
                    index_1("10.000000000, 100.00000000");
                    index_2("10.000000000, 100.00000000");
                    values("50.000000000, 60.000000000", \
                        "70.000000000, 80.000000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
    }
}
