library ("vicorner__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_3_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 0.25, 1.5");
                    values ("0.1, 0.2, 0.3", \
                        "0.4, 0.5, 0.6");
                }
                fall_constraint ("vio_2_3_1") {
                    index_1 ("0.02, 1.4");
                    index_2 ("0.02, 0.25, 1.4");
                    values ("0.1, 0.2, 0.3", \
                        "0.4, 0.5, 0.6");
                }
            }
        }
    }
}
