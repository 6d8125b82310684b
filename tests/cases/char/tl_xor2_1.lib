/* Tolas test library: tl_inv_1 and a tl_xor2_1 with split arcs, on a 3 by 3 grid */
library (split_test) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 0.16;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 66.67;
    output_threshold_pct_fall : 66.67;
    slew_lower_threshold_pct_rise : 50;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 50;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map (PHI, 1.8);
    voltage_map (PHIB, 0);
    voltage_map (VGND, 0);
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : tt_025C_1v80;
    input_voltage (tolas_input) {
        vil : 0.72;
        vih : 1.62;
        vimin : 0;
        vimax : 1.8;
    }
    output_voltage (tolas_output) {
        vol : 0.72;
        voh : 1.62;
        vomin : 0;
        vomax : 1.8;
    }
    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.16");
        index_2 ("0.001, 0.004, 0.016");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.16");
        index_2 ("0.001, 0.004, 0.016");
    }
    cell (tl_xor2_1) {
        area : 30.0000;
        cell_leakage_power : 0.1;
        leakage_power () {
            when : "!A&!B";
            value : 0.1;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.1;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.1;
        }
        leakage_power () {
            when : "A&B";
            value : 0.1;
        }
        pg_pin (PHI) {
            voltage_name : PHI;
            pg_type : primary_power;
        }
        pg_pin (PHIB) {
            voltage_name : PHIB;
            pg_type : primary_ground;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : pwell;
        }
        pin (A) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003000;
            rise_capacitance : 0.003000;
            fall_capacitance : 0.003000;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003000;
            rise_capacitance : 0.003000;
            fall_capacitance : 0.003000;
        }
        pin (X) {
            direction : output;
            function : "(A^B)";
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            output_voltage : tolas_output;
            max_capacitance : 0.016;
            max_transition : 0.16;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.060000, 0.064000, 0.068000", \
                            "0.080000, 0.084000, 0.088000", \
                            "0.100000, 0.104000, 0.108000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.020000, 0.028000, 0.036000", \
                            "0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.170000, 0.174000, 0.178000", \
                            "0.190000, 0.194000, 0.198000", \
                            "0.210000, 0.214000, 0.218000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000", \
                            "0.050000, 0.058000, 0.066000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.080000, 0.084000, 0.088000", \
                            "0.100000, 0.104000, 0.108000", \
                            "0.120000, 0.124000, 0.128000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.020000, 0.028000, 0.036000", \
                            "0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.190000, 0.194000, 0.198000", \
                            "0.210000, 0.214000, 0.218000", \
                            "0.230000, 0.234000, 0.238000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000", \
                            "0.050000, 0.058000, 0.066000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.100000, 0.104000, 0.108000", \
                            "0.120000, 0.124000, 0.128000", \
                            "0.140000, 0.144000, 0.148000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.020000, 0.028000, 0.036000", \
                            "0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.210000, 0.214000, 0.218000", \
                            "0.230000, 0.234000, 0.238000", \
                            "0.250000, 0.254000, 0.258000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000", \
                            "0.050000, 0.058000, 0.066000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.120000, 0.124000, 0.128000", \
                            "0.140000, 0.144000, 0.148000", \
                            "0.160000, 0.164000, 0.168000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.020000, 0.028000, 0.036000", \
                            "0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.230000, 0.234000, 0.238000", \
                            "0.250000, 0.254000, 0.258000", \
                            "0.270000, 0.274000, 0.278000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000", \
                            "0.050000, 0.058000, 0.066000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
            }
        }
    }
    cell (tl_inv_1) {
        area : 10.0000;
        cell_leakage_power : 0.15;
        leakage_power () {
            when : "!A";
            value : 0.1;
        }
        leakage_power () {
            when : "A";
            value : 0.2;
        }
        pg_pin (PHI) {
            voltage_name : PHI;
            pg_type : primary_power;
        }
        pg_pin (PHIB) {
            voltage_name : PHIB;
            pg_type : primary_ground;
        }
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : pwell;
        }
        pin (A) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003000;
            rise_capacitance : 0.003000;
            fall_capacitance : 0.003000;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            output_voltage : tolas_output;
            max_capacitance : 0.016;
            max_transition : 0.16;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.030000, 0.034000, 0.038000", \
                            "0.050000, 0.054000, 0.058000", \
                            "0.070000, 0.074000, 0.078000");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.020000, 0.028000, 0.036000", \
                            "0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.040000, 0.044000, 0.048000", \
                            "0.060000, 0.064000, 0.068000", \
                            "0.080000, 0.084000, 0.088000");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.020000, 0.028000, 0.036000", \
                            "0.030000, 0.038000, 0.046000", \
                            "0.040000, 0.048000, 0.056000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.04, 0.16");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.01, 0.011, 0.012", \
                            "0.011, 0.012, 0.013", \
                            "0.012, 0.013, 0.014");
                }
            }
        }
    }
}
