/* committed library of the assembly tests; this comment holds a { and cell ("sky130_fd_sc_hd__dlxtp_1") { */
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
        temperature : 25;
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
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.02, 1.5");
                    values ("0.1, 0.125", \
                        "0.05, 0.0775");
                }
            }
        }
    }

    /* kept from this file: a } in this comment */
    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 25.024;
        comment : "a } and a { in a string";
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0165");
                    values ("0.3, 0.32", \
                        "0.41, 0.43");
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
                    values ("0.2, 0.225", \
                        "0.15, 0.1775");
                }
            }
        }
    }

}
