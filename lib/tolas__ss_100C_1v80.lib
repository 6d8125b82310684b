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
    cell (tl_nand2_1) {
        area : 16.8912;
        cell_leakage_power : 1.30145;
        leakage_power () {
            when : "!A&!B";
            value : 0.0216365;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0296599;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0359213;
        }
        leakage_power () {
            when : "A&B";
            value : 5.11857;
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
            capacitance : 0.003862;
            rise_capacitance : 0.003690;
            fall_capacitance : 0.004035;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003613;
            rise_capacitance : 0.003474;
            fall_capacitance : 0.003751;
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
                    values ("0.035696, 0.043791, 0.054035, 0.073713, 0.111876, 0.187063, 0.336557", \
                            "0.042688, 0.050707, 0.061001, 0.080876, 0.119341, 0.194829, 0.344540", \
                            "0.056256, 0.065771, 0.076016, 0.095886, 0.134546, 0.210328, 0.360298", \
                            "0.072321, 0.086346, 0.101707, 0.126229, 0.165438, 0.241331, 0.391479", \
                            "0.088024, 0.108862, 0.131760, 0.168184, 0.222689, 0.303300, 0.453437", \
                            "0.093597, 0.124065, 0.158063, 0.212684, 0.294519, 0.411348, 0.577034", \
                            "0.061326, 0.105679, 0.155891, 0.237792, 0.361980, 0.539227, 0.783911");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.020009, 0.028351, 0.039538, 0.061804, 0.106316, 0.195378, 0.373518", \
                            "0.020014, 0.028369, 0.039529, 0.061797, 0.106316, 0.195375, 0.373515", \
                            "0.021902, 0.028511, 0.039552, 0.061757, 0.106300, 0.195378, 0.373522", \
                            "0.031052, 0.037738, 0.044764, 0.062316, 0.106307, 0.195377, 0.373520", \
                            "0.044596, 0.053237, 0.062958, 0.079673, 0.110828, 0.195378, 0.373516", \
                            "0.066745, 0.079139, 0.092583, 0.114333, 0.149238, 0.209794, 0.373522", \
                            "0.102647, 0.121562, 0.141669, 0.172806, 0.219415, 0.290567, 0.409562");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.024779, 0.033348, 0.051296, 0.136533, 0.343424, 0.750126, 1.559290", \
                            "0.033291, 0.041641, 0.059048, 0.143370, 0.351130, 0.758434, 1.567970", \
                            "0.047227, 0.060133, 0.078126, 0.160834, 0.369457, 0.777570, 1.587660", \
                            "0.070017, 0.092038, 0.121414, 0.204364, 0.413062, 0.821766, 1.632490", \
                            "0.113325, 0.152459, 0.205009, 0.305103, 0.511211, 0.918942, 1.729690", \
                            "0.214507, 0.285822, 0.379702, 0.518768, 0.718541, 1.121500, 1.929850", \
                            "0.482243, 0.610050, 0.752731, 0.928503, 1.140940, 1.534420, 2.335470");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.008118, 0.014433, 0.029187, 0.106811, 0.286683, 0.552901, 1.055120", \
                            "0.011631, 0.015996, 0.028824, 0.105029, 0.286057, 0.552905, 1.055120", \
                            "0.019362, 0.025727, 0.036036, 0.105049, 0.284966, 0.552904, 1.055120", \
                            "0.034156, 0.045490, 0.061845, 0.120799, 0.283695, 0.552900, 1.055120", \
                            "0.064326, 0.085713, 0.116058, 0.173508, 0.295746, 0.552901, 1.055120", \
                            "0.130031, 0.170758, 0.225758, 0.288541, 0.337414, 0.552782, 1.055120", \
                            "0.264770, 0.338909, 0.412935, 0.453231, 0.420713, 0.559644, 1.055120");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.052967, 0.060560, 0.070416, 0.089709, 0.127635, 0.202718, 0.352211", \
                            "0.060637, 0.068340, 0.078331, 0.097832, 0.135981, 0.211265, 0.360891", \
                            "0.076163, 0.083929, 0.094015, 0.113687, 0.152096, 0.227644, 0.377477", \
                            "0.103029, 0.112930, 0.124668, 0.145038, 0.183573, 0.259308, 0.409326", \
                            "0.135315, 0.149879, 0.167121, 0.196671, 0.244331, 0.321580, 0.471618", \
                            "0.164524, 0.186220, 0.212012, 0.256318, 0.327413, 0.434994, 0.595328", \
                            "0.164843, 0.197362, 0.236333, 0.303631, 0.411980, 0.574987, 0.808714");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.025419, 0.033813, 0.044971, 0.067283, 0.111937, 0.201224, 0.379690", \
                            "0.025397, 0.033819, 0.044996, 0.067271, 0.111953, 0.201223, 0.379693", \
                            "0.025421, 0.033782, 0.044974, 0.067290, 0.111936, 0.201220, 0.379691", \
                            "0.029432, 0.035980, 0.045557, 0.067308, 0.111942, 0.201226, 0.379693", \
                            "0.040305, 0.049228, 0.059478, 0.076940, 0.113325, 0.201231, 0.379688", \
                            "0.059516, 0.071902, 0.085872, 0.108754, 0.145401, 0.210692, 0.379693", \
                            "0.092156, 0.110736, 0.131082, 0.163381, 0.212192, 0.286018, 0.409660");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.071906, 0.109699, 0.161573, 0.264074, 0.467172, 0.871805, 1.679880", \
                            "0.078715, 0.116550, 0.168916, 0.272003, 0.475642, 0.880611, 1.688920", \
                            "0.095209, 0.132769, 0.185432, 0.289165, 0.493527, 0.899122, 1.707820", \
                            "0.135935, 0.173754, 0.226593, 0.330727, 0.535860, 0.942326, 1.751710", \
                            "0.219647, 0.268234, 0.321841, 0.426100, 0.631552, 1.038760, 1.849030", \
                            "0.382351, 0.454118, 0.520641, 0.626593, 0.831856, 1.239040, 2.049860", \
                            "0.706726, 0.808942, 0.900166, 1.029980, 1.237840, 1.644310, 2.454620");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.036142, 0.066342, 0.105784, 0.175072, 0.301653, 0.552906, 1.055120", \
                            "0.034878, 0.065131, 0.105181, 0.174995, 0.301656, 0.552905, 1.055120", \
                            "0.035433, 0.064183, 0.104355, 0.174885, 0.301658, 0.552907, 1.055120", \
                            "0.047481, 0.071865, 0.107082, 0.174793, 0.301651, 0.552906, 1.055120", \
                            "0.083619, 0.107389, 0.129247, 0.178440, 0.301654, 0.552906, 1.055120", \
                            "0.164667, 0.189512, 0.195954, 0.204464, 0.302368, 0.552903, 1.055120", \
                            "0.313450, 0.330163, 0.314090, 0.283301, 0.328776, 0.552940, 1.055120");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0120608, 0.0116291, 0.0109243, 0.00928858, 0.00571953, -0.00169687, -0.0167372", \
                            "0.0118407, 0.0113935, 0.0107121, 0.00914486, 0.00566166, -0.00167122, -0.0166527", \
                            "0.011775, 0.0112839, 0.0105791, 0.00902481, 0.00561109, -0.00163719, -0.0165467", \
                            "0.0119014, 0.0113682, 0.010622, 0.00903508, 0.00563342, -0.00156661, -0.0164192", \
                            "0.0122934, 0.0117015, 0.0108978, 0.00924014, 0.00577728, -0.00144256, -0.0162849", \
                            "0.0130515, 0.01238, 0.011494, 0.00972224, 0.00613393, -0.00119139, -0.0160973", \
                            "0.0142032, 0.0134531, 0.0124807, 0.0105752, 0.00681086, -0.000699499, -0.015758");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.00136105, -0.00124017, -0.00113657, -0.00103187, -0.000957993, -0.000920929, -0.00091077", \
                            "-0.0016122, -0.00147031, -0.00133341, -0.00117887, -0.00105279, -0.00097486, -0.000940017", \
                            "-0.00181495, -0.00170073, -0.00156178, -0.00137574, -0.00119593, -0.00106404, -0.000990627", \
                            "-0.00179278, -0.00177056, -0.00169578, -0.00155207, -0.00136265, -0.00118551, -0.00106487", \
                            "-0.00128564, -0.0014046, -0.00146751, -0.00148423, -0.00141795, -0.00128426, -0.00114854", \
                            "5.94073e-06, -0.000283376, -0.000527618, -0.000807151, -0.0010465, -0.00116076, -0.00114916", \
                            "0.00219106, 0.001778, 0.00137636, 0.000823544, 0.000176006, -0.000421424, -0.0008129");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0183282, 0.0176813, 0.0167967, 0.0149866, 0.0112932, 0.00381488, -0.0112239", \
                            "0.018324, 0.0177089, 0.0168625, 0.0151095, 0.0114764, 0.00405059, -0.0109539", \
                            "0.0183488, 0.017755, 0.0169392, 0.0152366, 0.0116762, 0.00432222, -0.0106283", \
                            "0.0184775, 0.0178833, 0.0170719, 0.0153887, 0.0118686, 0.00457244, -0.0103227", \
                            "0.018799, 0.0181815, 0.0173436, 0.0156245, 0.0120803, 0.00478577, -0.0100947", \
                            "0.0193764, 0.0187138, 0.0178271, 0.0160399, 0.0124161, 0.00505008, -0.00987472", \
                            "0.0202196, 0.0195119, 0.0185721, 0.0167001, 0.0129614, 0.00547033, -0.00956427");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.000994163, -0.000915217, -0.000857149, -0.00080604, -0.00077263, -0.000760503, -0.000763044", \
                            "-0.00118984, -0.00107896, -0.000990926, -0.000901636, -0.0008319, -0.000793369, -0.000781535", \
                            "-0.00140979, -0.00129362, -0.00118403, -0.0010545, -0.000937185, -0.000856526, -0.000816467", \
                            "-0.00158658, -0.00149449, -0.00139603, -0.00125641, -0.00109834, -0.000965414, -0.000881096", \
                            "-0.00165798, -0.00160574, -0.00154363, -0.00143966, -0.00128917, -0.00112272, -0.000987076", \
                            "-0.00149969, -0.00150896, -0.0015043, -0.0014763, -0.00140461, -0.00127858, -0.00112682", \
                            "-0.000799676, -0.000926881, -0.00103252, -0.00115012, -0.00124579, -0.00127703, -0.00122104");
                }
            }
        }
    }
}
