/* Tolas at ss, 100 C, written by char/char.tcl from ngspice runs on the extracted cells */
library (tolas__ss_100C_1v80) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.8;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 0.64;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 50;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 50;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map (PHI, 1.8);
    voltage_map (PHIB, 0);
    voltage_map (VGND, 0);
    operating_conditions (ss_100C_1v80) {
        process : 1;
        temperature : 100;
        voltage : 1.8;
    }
    default_operating_conditions : ss_100C_1v80;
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
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
        index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
        index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
    }
    cell (tl_inv_1) {
        area : 11.2608;
        cell_leakage_power : 1.29561;
        leakage_power () {
            when : "!A";
            value : 0.0269446;
        }
        leakage_power () {
            when : "A";
            value : 2.56428;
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
            capacitance : 0.003815;
            rise_capacitance : 0.003645;
            fall_capacitance : 0.003984;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            output_voltage : tolas_output;
            max_capacitance : 0.064;
            max_transition : 0.64;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.035666, 0.043813, 0.054045, 0.073707, 0.111854, 0.187003, 0.336478", \
                            "0.043406, 0.051509, 0.061815, 0.081647, 0.120034, 0.195412, 0.345038", \
                            "0.058003, 0.067333, 0.077543, 0.097351, 0.135838, 0.211355, 0.361100", \
                            "0.076087, 0.089630, 0.104514, 0.128403, 0.167140, 0.242647, 0.392418", \
                            "0.094613, 0.114439, 0.136435, 0.171699, 0.224987, 0.304723, 0.454400", \
                            "0.101569, 0.131000, 0.163969, 0.217202, 0.297503, 0.413007, 0.577887", \
                            "0.063501, 0.108187, 0.158524, 0.240272, 0.363898, 0.540401, 0.784490");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.018959, 0.027280, 0.038472, 0.060674, 0.105212, 0.194280, 0.372431", \
                            "0.018916, 0.027317, 0.038425, 0.060700, 0.105208, 0.194283, 0.372424", \
                            "0.020484, 0.027301, 0.038439, 0.060697, 0.105215, 0.194278, 0.372423", \
                            "0.028710, 0.035633, 0.042998, 0.061013, 0.105206, 0.194272, 0.372425", \
                            "0.040720, 0.049907, 0.060137, 0.077476, 0.109329, 0.194283, 0.372427", \
                            "0.061361, 0.074511, 0.088618, 0.111242, 0.147031, 0.208338, 0.372425", \
                            "0.096915, 0.116753, 0.137557, 0.169490, 0.216936, 0.288846, 0.408331");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.052594, 0.086329, 0.129273, 0.212766, 0.377469, 0.705031, 1.358990", \
                            "0.060615, 0.094774, 0.138326, 0.222576, 0.387960, 0.716003, 1.370260", \
                            "0.083027, 0.116862, 0.160573, 0.245385, 0.411571, 0.740343, 1.395090", \
                            "0.135647, 0.167962, 0.210997, 0.295547, 0.462128, 0.791660, 1.447130", \
                            "0.239523, 0.276844, 0.318440, 0.401453, 0.567117, 0.896734, 1.552840", \
                            "0.436787, 0.489959, 0.537732, 0.618461, 0.781579, 1.109530, 1.765320", \
                            "0.801432, 0.878890, 0.951820, 1.054150, 1.214970, 1.539430, 2.192790");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.031463, 0.058776, 0.088759, 0.141455, 0.245601, 0.453761, 0.869993", \
                            "0.029674, 0.057313, 0.088485, 0.141472, 0.245606, 0.453762, 0.869993", \
                            "0.036689, 0.057853, 0.087870, 0.141463, 0.245607, 0.453761, 0.869990", \
                            "0.063257, 0.072184, 0.089470, 0.141418, 0.245604, 0.453755, 0.869993", \
                            "0.114773, 0.110395, 0.106845, 0.141399, 0.245605, 0.453759, 0.869993", \
                            "0.185694, 0.170036, 0.151649, 0.159576, 0.245465, 0.453760, 0.869991", \
                            "0.251771, 0.238558, 0.230253, 0.230656, 0.270931, 0.453754, 0.869992");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0120934, 0.0116656, 0.010951, 0.00930527, 0.00572739, -0.00170124, -0.0167495", \
                            "0.0120835, 0.0116539, 0.0109672, 0.00937651, 0.00586703, -0.00150185, -0.0165101", \
                            "0.0122094, 0.011735, 0.0110385, 0.00945454, 0.00597944, -0.00134713, -0.0163212", \
                            "0.0125149, 0.0119902, 0.0112339, 0.00960737, 0.00612021, -0.00119826, -0.0161594", \
                            "0.0130133, 0.0124078, 0.0115824, 0.0098736, 0.00631264, -0.00104345, -0.0160175", \
                            "0.013666, 0.0129894, 0.0120885, 0.0102774, 0.00660949, -0.000832461, -0.015858", \
                            "0.0144049, 0.0136778, 0.01272, 0.0108199, 0.00703939, -0.000515423, -0.0156326");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.00169624, -0.00152029, -0.00139699, -0.00128679, -0.00121376, -0.0011761, -0.0011632", \
                            "-0.00198915, -0.0017884, -0.00162267, -0.00145167, -0.00131713, -0.00123509, -0.00119527", \
                            "-0.00224983, -0.00207777, -0.00190561, -0.00169001, -0.00148563, -0.00133728, -0.00125215", \
                            "-0.00234727, -0.00226006, -0.00214437, -0.00195486, -0.00171766, -0.00150079, -0.00135073", \
                            "-0.00215532, -0.00217919, -0.00217001, -0.00210122, -0.00193944, -0.00171236, -0.0015024", \
                            "-0.00159137, -0.00171663, -0.00182222, -0.00192643, -0.00196368, -0.00187192, -0.00168272", \
                            "-0.000741912, -0.000912032, -0.00108597, -0.00132739, -0.00158973, -0.0017679, -0.00177232");
                }
            }
        }
    }
}
