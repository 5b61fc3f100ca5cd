library ("vicorner__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.10000, 0.35000", \
                        "0.05000, -0.02000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.32500, 0.39000", \
                        "0.13500, 0.01500");
                }
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.30000, 0.40000", \
                        "0.35000, 0.45000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.04000, 0.20000", \
                        "0.04400, 0.21000");
                }
            }
        }
    }
}
