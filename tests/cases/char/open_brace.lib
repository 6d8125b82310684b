/* Small Liberty that ends inside a group */
library (char_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.04");
        index_2 ("0.002, 0.004, 0.008, 0.016");
    }
    cell (tl_inv_1) {
        area : 11.2608;
        pin (A) {
            direction : input;
            capacitance : 0.0038;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_3x4) {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.002, 0.004, 0.008, 0.016");
                    values ("0.02113, 0.02438, 0.03104, 0.04527", \
                            "0.02702, 0.03311, 0.04126, 0.05608", \
                            "0.03847, 0.05214, 0.06329, 0.07915");
                }
                rise_transition (delay_3x4) {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.002, 0.004, 0.008, 0.016");
                    values ("0.01522, 0.02231, 0.03417, 0.05812", \
                            "0.01609, 0.02305, 0.03442, 0.05826", \
                            "0.01938, 0.02476, 0.03519, 0.05847");
                }
                cell_fall (delay_3x4) {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.002, 0.004, 0.008, 0.016");
                    values ("0.03418, 0.04706, 0.07239, 0.11852", \
                            "0.04233, 0.05847, 0.08315, 0.13127", \
                            "0.06124, 0.08671, 0.11236, 0.16409");
                }
                fall_transition (delay_3x4) {
                    index_1 ("0.01, 0.02, 0.04");
                    index_2 ("0.002, 0.004, 0.008, 0.016");
                    values ("0.02917, 0.05024, 0.07503, 0.12002", \
                            "0.02881, 0.04926, 0.07489, 0.12000", \
                            "0.03523, 0.05080, 0.07449, 0.12003");
                }
            }
        }
}
