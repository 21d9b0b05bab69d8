library (small) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (slew_by_load) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (load_by_slew) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    /* rise slower than fall */
    cell ("flop_a") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1.0, 2.0", \
                            "3.0, 4.0");
                }
                cell_fall ("slew_by_load") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("0.5, 0.6", \
                            "0.7, 0.8");
                }
            }
        }
    }
    /* fall slower than rise, table indexed by load first */
    cell ("flop_b") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("load_by_slew") {
                    index_1 ("0.01, 0.03");
                    index_2 ("0.1, 0.3");
                    values ("0.5, 0.7", \
                            "0.6, 0.8");
                }
                cell_fall ("load_by_slew") {
                    index_1 ("0.01, 0.03");
                    index_2 ("0.1, 0.3");
                    values ("1.0, 3.0", \
                            "2.0, 4.0");
                }
            }
        }
    }
}
