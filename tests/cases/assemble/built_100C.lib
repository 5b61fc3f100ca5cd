/* built at the corner by the assembly tests */
library ("vicorner__tt_025C_1v80") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 100;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        area : 23.7728;
        comment : "rebuilt, with a { in a string";
        /* and a } in a comment */
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.02, 1.5");
                    values ("0.101, 0.126", \
                        "0.051, 0.0785");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 25.024;
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0165");
                    values ("0.305, 0.325", \
                        "0.415, 0.435");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.02, 1.5");
                    values ("0.202, 0.227", \
                        "0.152, 0.1795");
                }
            }
        }
    }

}
