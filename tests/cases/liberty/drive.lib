library (drive) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_fall : 90.0;
    lu_table_template (slew_by_load) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    /* rise slower than fall: 10 ns/pF against 2 ns/pF */
    cell ("flop_r") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 1.2", "1.0, 1.2");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.5, 0.54", "0.5, 0.54");
                }
                rise_transition ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.30, 0.42", "0.30, 0.42");
                }
                fall_transition ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.06, 0.06", "0.06, 0.06");
                }
            }
        }
    }
    /* the same tables with the edges swapped */
    cell ("flop_f") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.5, 0.54", "0.5, 0.54");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 1.2", "1.0, 1.2");
                }
                rise_transition ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.06, 0.06", "0.06, 0.06");
                }
                fall_transition ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.30, 0.42", "0.30, 0.42");
                }
            }
        }
    }
}
