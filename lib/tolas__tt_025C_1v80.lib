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
    cell (tl_nand2_1) {
        area : 16.8912;
        cell_leakage_power : 0.136345;
        leakage_power () {
            when : "!A&!B";
            value : 0.00997669;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0103544;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0154477;
        }
        leakage_power () {
            when : "A&B";
            value : 0.5096;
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
            capacitance : 0.003860;
            rise_capacitance : 0.003662;
            fall_capacitance : 0.004059;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003600;
            rise_capacitance : 0.003436;
            fall_capacitance : 0.003765;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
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
                    values ("0.032871, 0.040564, 0.050317, 0.068978, 0.105040, 0.175873, 0.316529", \
                            "0.040472, 0.048030, 0.057771, 0.076563, 0.112889, 0.184037, 0.324929", \
                            "0.054582, 0.063854, 0.073754, 0.092462, 0.128931, 0.200317, 0.341446", \
                            "0.072240, 0.085969, 0.100856, 0.124405, 0.161497, 0.232918, 0.374167", \
                            "0.092064, 0.112577, 0.134875, 0.169964, 0.222026, 0.298230, 0.439327", \
                            "0.107390, 0.137665, 0.171007, 0.223900, 0.302289, 0.413343, 0.569780", \
                            "0.098041, 0.142452, 0.192096, 0.271961, 0.391371, 0.560079, 0.791765");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.017333, 0.024999, 0.035205, 0.055571, 0.096265, 0.177685, 0.340563", \
                            "0.017342, 0.024986, 0.035176, 0.055563, 0.096261, 0.177689, 0.340559", \
                            "0.019770, 0.025387, 0.035233, 0.055563, 0.096269, 0.177678, 0.340564", \
                            "0.028437, 0.034443, 0.040938, 0.056326, 0.096270, 0.177693, 0.340562", \
                            "0.042246, 0.049985, 0.058679, 0.073599, 0.101178, 0.177683, 0.340564", \
                            "0.065395, 0.076654, 0.088687, 0.108064, 0.139136, 0.192776, 0.340564", \
                            "0.104081, 0.121636, 0.139840, 0.167580, 0.208924, 0.272205, 0.377701");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.020991, 0.027937, 0.043254, 0.120436, 0.298615, 0.648156, 1.343440", \
                            "0.029372, 0.036902, 0.051696, 0.128081, 0.307030, 0.657098, 1.352690", \
                            "0.042336, 0.055137, 0.072311, 0.147145, 0.326948, 0.677751, 1.373840", \
                            "0.063412, 0.086028, 0.116225, 0.193091, 0.373102, 0.724540, 1.421270", \
                            "0.101893, 0.143247, 0.198930, 0.295639, 0.473705, 0.824633, 1.521660", \
                            "0.185919, 0.262543, 0.365541, 0.508416, 0.682792, 1.030370, 1.726050", \
                            "0.398676, 0.541606, 0.717803, 0.912233, 1.108070, 1.448150, 2.138790");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.006683, 0.011316, 0.024101, 0.095123, 0.249743, 0.476057, 0.910425", \
                            "0.010712, 0.014444, 0.024851, 0.093556, 0.249239, 0.476059, 0.910424", \
                            "0.018357, 0.024794, 0.034466, 0.095817, 0.248333, 0.476060, 0.910423", \
                            "0.033044, 0.044991, 0.062155, 0.114693, 0.247707, 0.476057, 0.910425", \
                            "0.062413, 0.085750, 0.118628, 0.170877, 0.261075, 0.476059, 0.910425", \
                            "0.124630, 0.169829, 0.232278, 0.293848, 0.305753, 0.475946, 0.910425", \
                            "0.255052, 0.342039, 0.445382, 0.491590, 0.404089, 0.487485, 0.910425");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.049416, 0.056598, 0.065907, 0.084106, 0.119819, 0.190458, 0.331040", \
                            "0.057480, 0.064765, 0.074206, 0.092622, 0.128594, 0.199469, 0.340218", \
                            "0.073806, 0.081112, 0.090611, 0.109151, 0.145344, 0.216475, 0.357436", \
                            "0.101866, 0.111408, 0.122684, 0.142065, 0.178288, 0.249522, 0.390613", \
                            "0.137637, 0.151749, 0.168387, 0.196747, 0.242192, 0.314993, 0.455976", \
                            "0.176186, 0.197293, 0.222291, 0.264946, 0.332941, 0.435217, 0.586460", \
                            "0.199574, 0.231422, 0.269363, 0.334376, 0.438171, 0.593226, 0.814608");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.021793, 0.029464, 0.039718, 0.060099, 0.100925, 0.182535, 0.345646", \
                            "0.021793, 0.029453, 0.039705, 0.060083, 0.100935, 0.182532, 0.345646", \
                            "0.021799, 0.029446, 0.039703, 0.060127, 0.100918, 0.182531, 0.345646", \
                            "0.025996, 0.032031, 0.040547, 0.060130, 0.100914, 0.182532, 0.345646", \
                            "0.036661, 0.044998, 0.054428, 0.070423, 0.102611, 0.182535, 0.345640", \
                            "0.055836, 0.067625, 0.080582, 0.101562, 0.134718, 0.192717, 0.345644", \
                            "0.089302, 0.107203, 0.126381, 0.156237, 0.200601, 0.267007, 0.376854");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.058376, 0.091164, 0.135893, 0.223926, 0.398378, 0.745977, 1.440260", \
                            "0.065929, 0.098761, 0.143860, 0.232410, 0.407303, 0.755202, 1.449670", \
                            "0.084684, 0.117346, 0.162785, 0.251856, 0.427363, 0.775758, 1.470550", \
                            "0.128298, 0.162601, 0.208339, 0.297857, 0.474054, 0.823200, 1.518580", \
                            "0.214721, 0.261741, 0.309075, 0.398987, 0.575615, 0.925480, 1.621640", \
                            "0.376385, 0.452057, 0.513929, 0.606925, 0.784050, 1.134320, 1.831180", \
                            "0.685132, 0.806431, 0.899821, 1.020580, 1.203250, 1.554400, 2.251760");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.029131, 0.055811, 0.090247, 0.149648, 0.258795, 0.476060, 0.910425", \
                            "0.028093, 0.054836, 0.089687, 0.149607, 0.258790, 0.476057, 0.910424", \
                            "0.030414, 0.055010, 0.089158, 0.149537, 0.258796, 0.476055, 0.910425", \
                            "0.045536, 0.065971, 0.093880, 0.149523, 0.258795, 0.476058, 0.910425", \
                            "0.085456, 0.106206, 0.119779, 0.153770, 0.258788, 0.476055, 0.910425", \
                            "0.171247, 0.196358, 0.192695, 0.181449, 0.259746, 0.476059, 0.910425", \
                            "0.341747, 0.367229, 0.335759, 0.267040, 0.287692, 0.476104, 0.910424");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0115906, 0.0112085, 0.0105634, 0.00904311, 0.00564867, -0.00148223, -0.0160039", \
                            "0.0114086, 0.011002, 0.010365, 0.00889496, 0.00558926, -0.0014502, -0.0159031", \
                            "0.011363, 0.0109163, 0.0102568, 0.00879289, 0.00554334, -0.00141529, -0.0157988", \
                            "0.0114735, 0.0109879, 0.0102932, 0.00880365, 0.00556581, -0.00135071, -0.0156818", \
                            "0.0118024, 0.0112592, 0.0105175, 0.00896486, 0.00567536, -0.00125214, -0.0155703", \
                            "0.0124364, 0.0118161, 0.010994, 0.0093366, 0.00594018, -0.0010703, -0.01543", \
                            "0.0133973, 0.0126984, 0.0117914, 0.0100057, 0.00644912, -0.000716153, -0.0151909");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.00152671, -0.00140017, -0.00129214, -0.00118365, -0.00110704, -0.0010631, -0.00104528", \
                            "-0.00178585, -0.00164102, -0.00149631, -0.00133408, -0.00120293, -0.001118, -0.00107362", \
                            "-0.00201909, -0.00189925, -0.00174866, -0.00154999, -0.00135752, -0.00121392, -0.00112815", \
                            "-0.0020937, -0.00205468, -0.00195533, -0.00178363, -0.00156462, -0.0013608, -0.00121715", \
                            "-0.00184213, -0.00191729, -0.00192594, -0.00187577, -0.00173646, -0.00153568, -0.00134572", \
                            "-0.00104874, -0.0012692, -0.00142453, -0.00157199, -0.00165189, -0.00160947, -0.00146833", \
                            "0.000425277, 7.49381e-05, -0.000229019, -0.000608215, -0.00100221, -0.001303, -0.00141958");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.017767, 0.017162, 0.0163304, 0.0146082, 0.0110629, 0.00384647, -0.0106976", \
                            "0.0177607, 0.0171895, 0.0163983, 0.0147432, 0.0112722, 0.00412312, -0.0103754", \
                            "0.0177805, 0.0172239, 0.0164575, 0.0148472, 0.0114446, 0.00437132, -0.0100658", \
                            "0.0178881, 0.0173259, 0.016562, 0.0149659, 0.0115981, 0.00457325, -0.00981743", \
                            "0.0181512, 0.0175732, 0.0167841, 0.0151509, 0.0117604, 0.00473734, -0.0096393", \
                            "0.0186309, 0.0180077, 0.0171718, 0.0154762, 0.0120157, 0.00493376, -0.00947204", \
                            "0.0193279, 0.0186592, 0.01777, 0.0159932, 0.0124276, 0.00524128, -0.00924912");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.00114842, -0.00106647, -0.00100847, -0.000956371, -0.000920585, -0.000901949, -0.000897636", \
                            "-0.00133088, -0.00122253, -0.00113597, -0.00104726, -0.000977802, -0.000934818, -0.000914663", \
                            "-0.00153195, -0.00142088, -0.0013167, -0.00119141, -0.0010774, -0.000994574, -0.000948303", \
                            "-0.00169721, -0.00161058, -0.00151667, -0.00138338, -0.00123197, -0.00109858, -0.00100972", \
                            "-0.00180112, -0.00174328, -0.00167764, -0.0015726, -0.00142395, -0.00125631, -0.00111483", \
                            "-0.00180328, -0.00177922, -0.00174665, -0.00168743, -0.00158745, -0.00143844, -0.00126855", \
                            "-0.00155931, -0.00160056, -0.00162496, -0.00163797, -0.00162217, -0.0015558, -0.00142784");
                }
            }
        }
    }
}
