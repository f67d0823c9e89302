library ("trecs_cases") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("trecs_maj3i_1") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A&B) | (A&C) | (B&C))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&!C";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.2300");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.2600");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B&C";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.2400");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.2500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!C";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.3400");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.3500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A&C";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.3300");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.3600");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!B";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.4400");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0531329, 0.1224745");
                    index_2 ("0.0033887, 0.0088218");
                    values ("0.0100, 0.0100", \
                        "0.0100, 0.4500");
                }
            }
        }
    }
}
