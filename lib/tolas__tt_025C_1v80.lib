/* Tolas at tt, 25 C, written by char/char.tcl from ngspice runs on the extracted cells */
library (tolas__tt_025C_1v80) {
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
        cell_leakage_power : 0.133316;
        leakage_power () {
            when : "!A";
            value : 0.0101884;
        }
        leakage_power () {
            when : "A";
            value : 0.256443;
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
            capacitance : 0.003813;
            rise_capacitance : 0.003619;
            fall_capacitance : 0.004006;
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
                    values ("0.033133, 0.040950, 0.050722, 0.069361, 0.105378, 0.176150, 0.316762", \
                            "0.041342, 0.049036, 0.058857, 0.077631, 0.113854, 0.184826, 0.325580", \
                            "0.056431, 0.065584, 0.075367, 0.094046, 0.130323, 0.201398, 0.342241", \
                            "0.076021, 0.089256, 0.103659, 0.126562, 0.163170, 0.234190, 0.375033", \
                            "0.098641, 0.118072, 0.139430, 0.173370, 0.224231, 0.299560, 0.440199", \
                            "0.115935, 0.144966, 0.177132, 0.228515, 0.305276, 0.414967, 0.570577", \
                            "0.103203, 0.147520, 0.196826, 0.275920, 0.394164, 0.561672, 0.792501");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.016408, 0.024108, 0.034239, 0.054583, 0.095278, 0.176693, 0.339574", \
                            "0.016374, 0.024059, 0.034202, 0.054581, 0.095273, 0.176701, 0.339575", \
                            "0.018307, 0.024227, 0.034255, 0.054552, 0.095275, 0.176696, 0.339577", \
                            "0.026051, 0.032418, 0.039177, 0.055077, 0.095266, 0.176703, 0.339576", \
                            "0.038280, 0.046662, 0.055929, 0.071502, 0.099774, 0.176707, 0.339576", \
                            "0.059603, 0.071773, 0.084627, 0.104961, 0.136994, 0.191413, 0.339572", \
                            "0.097324, 0.115946, 0.135004, 0.163794, 0.206219, 0.270434, 0.376520");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.046983, 0.075657, 0.112135, 0.183035, 0.322919, 0.601217, 1.156910", \
                            "0.056068, 0.085249, 0.122222, 0.193740, 0.334223, 0.612917, 1.168860", \
                            "0.079746, 0.108777, 0.145907, 0.217986, 0.359126, 0.638444, 1.194790", \
                            "0.133463, 0.161208, 0.197896, 0.269768, 0.411324, 0.691328, 1.248300", \
                            "0.235923, 0.271129, 0.306745, 0.377597, 0.518594, 0.798834, 1.356450", \
                            "0.429109, 0.482916, 0.527875, 0.597297, 0.736589, 1.015850, 1.573480", \
                            "0.790456, 0.871620, 0.942489, 1.037570, 1.176660, 1.453420, 2.009570");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.027571, 0.050336, 0.075025, 0.120022, 0.209576, 0.388627, 0.746682", \
                            "0.026812, 0.049267, 0.074893, 0.120005, 0.209579, 0.388621, 0.746684", \
                            "0.035229, 0.050803, 0.074491, 0.120029, 0.209574, 0.388621, 0.746685", \
                            "0.063627, 0.066049, 0.076674, 0.119996, 0.209580, 0.388625, 0.746685", \
                            "0.119137, 0.107569, 0.094883, 0.120649, 0.209575, 0.388620, 0.746685", \
                            "0.208896, 0.179260, 0.145265, 0.141531, 0.209687, 0.388627, 0.746681", \
                            "0.318953, 0.266959, 0.231696, 0.217367, 0.240803, 0.388592, 0.746685");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0117243, 0.0113609, 0.010713, 0.00917436, 0.00575922, -0.00139418, -0.0159301", \
                            "0.0117328, 0.0113612, 0.0107308, 0.0092379, 0.00588485, -0.00121238, -0.0157105", \
                            "0.0118742, 0.0114462, 0.0107985, 0.00930449, 0.00597574, -0.00108891, -0.0155611", \
                            "0.0121656, 0.0116843, 0.0109722, 0.00943191, 0.00609255, -0.000964368, -0.0154261", \
                            "0.0126216, 0.0120543, 0.0112765, 0.00965544, 0.00624641, -0.000839483, -0.0153074", \
                            "0.0132029, 0.0125618, 0.0117081, 0.00998639, 0.00647944, -0.000678814, -0.0151832", \
                            "0.0138433, 0.0131517, 0.0122409, 0.0104314, 0.00681734, -0.000439557, -0.015016");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.0018384, -0.00165527, -0.00152652, -0.00141301, -0.00133814, -0.00129679, -0.00127992", \
                            "-0.00213807, -0.001927, -0.00175442, -0.00157829, -0.00144017, -0.00135449, -0.00131057", \
                            "-0.00241141, -0.00223018, -0.00204957, -0.00182473, -0.00161279, -0.00145946, -0.00136845", \
                            "-0.00256646, -0.00245858, -0.00232571, -0.00211663, -0.00186179, -0.0016314, -0.00147137", \
                            "-0.00253075, -0.00250927, -0.002459, -0.00234291, -0.00213593, -0.00187387, -0.00163943", \
                            "-0.00224082, -0.00230461, -0.00234493, -0.00235873, -0.0022955, -0.00211757, -0.00186731", \
                            "-0.00169459, -0.00181596, -0.00192971, -0.00206851, -0.00218494, -0.00220284, -0.0020737");
                }
            }
        }
    }
}
