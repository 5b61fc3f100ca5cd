library ("vicorner__tt_025C_1v80") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_max_transition : 1.5;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VPWR", 1.8);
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
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.001800000;
            rise_capacitance : 0.001800500;
            fall_capacitance : 0.001799500;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.001700000;
            rise_capacitance : 0.001700250;
            fall_capacitance : 0.001699750;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.07500, 0.10000", \
                            "0.05000, 0.08000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_2_2_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.03000, -0.09000", \
                            "-0.05000, -0.12000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.2800000, 0.9000000", \
                            "0.3500000, 0.9800000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0250000, 0.8000000", \
                            "0.0300000, 0.8100000");
                }
            }
        }
    }
}
