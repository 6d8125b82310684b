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
        area : 16.8912;
        cell_leakage_power : 2.07397;
        leakage_power () {
            when : "!A";
            value : 1.42086;
        }
        leakage_power () {
            when : "A";
            value : 2.72708;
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
            capacitance : 0.002321;
            rise_capacitance : 0.002241;
            fall_capacitance : 0.002401;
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
                    values ("0.067968, 0.101813, 0.146024, 0.233652, 0.408088, 0.756348, 1.452500", \
                            "0.076738, 0.110608, 0.154973, 0.242835, 0.417482, 0.765924, 1.462180", \
                            "0.095857, 0.129417, 0.173799, 0.261840, 0.436767, 0.785437, 1.481840", \
                            "0.136054, 0.168771, 0.212727, 0.300549, 0.475524, 0.824367, 1.520930", \
                            "0.204538, 0.247998, 0.292584, 0.379361, 0.553695, 0.902273, 1.598780", \
                            "0.307707, 0.373762, 0.440502, 0.539673, 0.711760, 1.058820, 1.754460", \
                            "0.459185, 0.559199, 0.661515, 0.814719, 1.030440, 1.374390, 2.066990");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.031431, 0.052973, 0.081674, 0.139114, 0.254037, 0.483902, 0.943675", \
                            "0.031461, 0.052968, 0.081650, 0.139118, 0.254037, 0.483905, 0.943677", \
                            "0.031395, 0.052972, 0.081662, 0.139117, 0.254030, 0.483902, 0.943676", \
                            "0.034076, 0.052964, 0.081677, 0.139123, 0.254037, 0.483906, 0.943675", \
                            "0.052790, 0.063910, 0.083221, 0.139124, 0.254037, 0.483906, 0.943674", \
                            "0.083692, 0.101115, 0.118118, 0.148914, 0.254032, 0.483903, 0.943674", \
                            "0.134500, 0.162330, 0.188879, 0.226829, 0.284572, 0.483902, 0.943672");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.033836, 0.050211, 0.077876, 0.170280, 0.432420, 0.955805, 1.997620", \
                            "0.040539, 0.056924, 0.084518, 0.176758, 0.439185, 0.962794, 2.004720", \
                            "0.053211, 0.071982, 0.099420, 0.191272, 0.454124, 0.978087, 2.020220", \
                            "0.068097, 0.099089, 0.134124, 0.225158, 0.488291, 1.012690, 2.055110", \
                            "0.084136, 0.136098, 0.197066, 0.305861, 0.568297, 1.092910, 2.135560", \
                            "0.103253, 0.192217, 0.300726, 0.483709, 0.746919, 1.270430, 2.312740", \
                            "0.147353, 0.303651, 0.497642, 0.801426, 1.120830, 1.639580, 2.679340");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.020494, 0.043573, 0.098393, 0.273311, 0.578681, 1.103530, 2.149560", \
                            "0.020440, 0.043165, 0.097678, 0.272846, 0.578652, 1.103520, 2.149560", \
                            "0.027993, 0.045173, 0.096698, 0.272063, 0.578606, 1.103530, 2.149560", \
                            "0.046883, 0.065430, 0.105901, 0.271000, 0.578535, 1.103530, 2.149560", \
                            "0.081133, 0.114965, 0.156460, 0.288350, 0.578283, 1.103530, 2.149560", \
                            "0.145890, 0.210422, 0.284916, 0.369274, 0.577697, 1.103530, 2.149560", \
                            "0.275871, 0.397315, 0.516406, 0.568938, 0.629701, 1.103500, 2.149560");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00570424, 0.00522134, 0.00449667, 0.00297635, -0.000130282, -0.0063979, -0.0189663", \
                            "0.00561384, 0.00513917, 0.0044327, 0.00293632, -0.000149251, -0.00640013, -0.0189591", \
                            "0.00557036, 0.00507852, 0.00437874, 0.00290504, -0.00015461, -0.00638281, -0.0189269", \
                            "0.00562525, 0.0050977, 0.00437913, 0.00290188, -0.000141206, -0.00634834, -0.0188749", \
                            "0.00584246, 0.00525962, 0.00450155, 0.00298521, -7.98392e-05, -0.00629022, -0.0188107", \
                            "0.00630801, 0.00566457, 0.00484531, 0.00325194, 0.000112015, -0.00615524, -0.0187092", \
                            "0.00710496, 0.00639528, 0.00550883, 0.00381709, 0.000551882, -0.00583922, -0.0184936");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.000221346, -0.000204053, -0.000184375, -0.000175331, -0.000185854, -0.000214663, -0.000256528", \
                            "-0.000304651, -0.00026838, -0.000231416, -0.000204855, -0.000202225, -0.000223687, -0.000261561", \
                            "-0.000391954, -0.000349706, -0.000297453, -0.000249851, -0.000229116, -0.000237712, -0.000268205", \
                            "-0.00043607, -0.000417884, -0.000366529, -0.000308637, -0.000268023, -0.000260663, -0.000280649", \
                            "-0.00036281, -0.000397505, -0.000383224, -0.000345562, -0.000305605, -0.000286805, -0.000296119", \
                            "-3.8236e-05, -0.00015563, -0.000215782, -0.000258388, -0.000276182, -0.000283035, -0.000298627", \
                            "0.000733891, 0.00050689, 0.000339597, 0.000155, -1.55231e-05, -0.000143873, -0.000231045");
                }
            }
        }
    }
    cell (tl_nand2_1) {
        area : 24.3984;
        cell_leakage_power : 4.07577;
        leakage_power () {
            when : "!A&!B";
            value : 2.06793;
        }
        leakage_power () {
            when : "!A&B";
            value : 4.95029;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.9276;
        }
        leakage_power () {
            when : "A&B";
            value : 5.35725;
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
            capacitance : 0.002514;
            rise_capacitance : 0.002421;
            fall_capacitance : 0.002606;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.002412;
            rise_capacitance : 0.002321;
            fall_capacitance : 0.002503;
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
                    values ("0.077109, 0.110987, 0.155124, 0.242201, 0.415085, 0.759994, 1.449130", \
                            "0.085386, 0.119230, 0.163583, 0.251043, 0.424299, 0.769488, 1.458800", \
                            "0.104167, 0.137568, 0.181803, 0.269428, 0.443119, 0.788695, 1.478290", \
                            "0.144377, 0.176891, 0.220543, 0.307769, 0.481448, 0.827261, 1.517120", \
                            "0.218562, 0.257948, 0.300951, 0.386933, 0.559698, 0.905103, 1.594890", \
                            "0.333560, 0.392471, 0.454240, 0.548714, 0.718967, 1.062490, 1.751120", \
                            "0.509672, 0.597022, 0.689964, 0.833554, 1.041050, 1.380420, 2.065420");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.036721, 0.058253, 0.086939, 0.144409, 0.259331, 0.489209, 0.948997", \
                            "0.036693, 0.058238, 0.086959, 0.144412, 0.259331, 0.489207, 0.948996", \
                            "0.036747, 0.058240, 0.086943, 0.144409, 0.259332, 0.489209, 0.948996", \
                            "0.037816, 0.058255, 0.086951, 0.144408, 0.259332, 0.489209, 0.948995", \
                            "0.054987, 0.066169, 0.087700, 0.144413, 0.259331, 0.489209, 0.948994", \
                            "0.085511, 0.102353, 0.119357, 0.152290, 0.259323, 0.489205, 0.948989", \
                            "0.134629, 0.161099, 0.187629, 0.226466, 0.286863, 0.489195, 0.948979");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.036896, 0.052309, 0.076078, 0.140941, 0.362247, 0.861693, 1.856780", \
                            "0.042621, 0.058132, 0.081919, 0.146757, 0.368101, 0.867762, 1.862970", \
                            "0.053827, 0.071045, 0.094792, 0.159458, 0.380804, 0.880768, 1.876150", \
                            "0.065732, 0.092458, 0.123267, 0.188250, 0.409302, 0.909583, 1.905190", \
                            "0.074488, 0.116757, 0.166220, 0.255461, 0.475547, 0.975646, 1.971270", \
                            "0.075797, 0.143906, 0.225822, 0.375609, 0.627107, 1.124700, 2.119200", \
                            "0.073827, 0.186845, 0.326189, 0.580922, 0.945950, 1.442280, 2.432140");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.023229, 0.042409, 0.078754, 0.208386, 0.517408, 1.017540, 1.970510", \
                            "0.023024, 0.042243, 0.078430, 0.207922, 0.517245, 1.017540, 1.970510", \
                            "0.029272, 0.044074, 0.078000, 0.207233, 0.517025, 1.017540, 1.970510", \
                            "0.046222, 0.062204, 0.088345, 0.207145, 0.516661, 1.017540, 1.970510", \
                            "0.076067, 0.101867, 0.135623, 0.232765, 0.515799, 1.017530, 1.970510", \
                            "0.130381, 0.175586, 0.233986, 0.335162, 0.541041, 1.017470, 1.970510", \
                            "0.236296, 0.318385, 0.421596, 0.560578, 0.659262, 1.017370, 1.970510");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.098715, 0.132081, 0.175952, 0.262957, 0.436034, 0.781286, 1.470870", \
                            "0.107548, 0.141072, 0.185148, 0.272386, 0.445676, 0.791051, 1.480700", \
                            "0.126560, 0.160112, 0.204269, 0.291730, 0.465304, 0.810969, 1.500820", \
                            "0.166315, 0.199538, 0.243511, 0.330927, 0.504659, 0.850577, 1.540650", \
                            "0.246478, 0.280517, 0.323766, 0.410428, 0.583642, 0.929377, 1.619460", \
                            "0.376080, 0.427024, 0.482522, 0.571840, 0.743071, 1.087250, 1.776390", \
                            "0.572471, 0.649139, 0.733331, 0.867036, 1.065240, 1.405090, 2.090880");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.041763, 0.063337, 0.092104, 0.149710, 0.264895, 0.495112, 0.955327", \
                            "0.041736, 0.063299, 0.092117, 0.149716, 0.264892, 0.495110, 0.955326", \
                            "0.041718, 0.063343, 0.092120, 0.149719, 0.264893, 0.495111, 0.955324", \
                            "0.041753, 0.063321, 0.092117, 0.149721, 0.264894, 0.495110, 0.955321", \
                            "0.049977, 0.065253, 0.092114, 0.149720, 0.264890, 0.495108, 0.955316", \
                            "0.077550, 0.095434, 0.113523, 0.153163, 0.264889, 0.495105, 0.955311", \
                            "0.122046, 0.150358, 0.178430, 0.219237, 0.285226, 0.495099, 0.955305");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.048390, 0.066719, 0.095624, 0.176721, 0.415099, 0.913793, 1.908380", \
                            "0.053581, 0.072020, 0.100985, 0.182082, 0.420593, 0.919450, 1.914130", \
                            "0.063279, 0.082382, 0.111413, 0.192457, 0.431213, 0.930372, 1.925220", \
                            "0.076729, 0.101899, 0.134950, 0.216135, 0.455248, 0.954950, 1.950130", \
                            "0.091252, 0.130491, 0.178084, 0.274684, 0.514402, 1.015030, 2.010820", \
                            "0.099419, 0.166568, 0.247812, 0.397024, 0.657177, 1.158970, 2.155590", \
                            "0.101993, 0.219094, 0.363735, 0.620452, 0.965232, 1.472130, 2.469040");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.027746, 0.051691, 0.098334, 0.242904, 0.532016, 1.017590, 1.970510", \
                            "0.027640, 0.051459, 0.097943, 0.242598, 0.531961, 1.017590, 1.970510", \
                            "0.030042, 0.051856, 0.097391, 0.242027, 0.531849, 1.017590, 1.970510", \
                            "0.040492, 0.061741, 0.102078, 0.241314, 0.531662, 1.017590, 1.970510", \
                            "0.065081, 0.091625, 0.133353, 0.255600, 0.531266, 1.017590, 1.970510", \
                            "0.115645, 0.159910, 0.218384, 0.328113, 0.543554, 1.017570, 1.970510", \
                            "0.218107, 0.299319, 0.398310, 0.514060, 0.621487, 1.017770, 1.970510");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00638161, 0.00589913, 0.00516497, 0.00359036, 0.000338016, -0.0062493, -0.0194796", \
                            "0.00624276, 0.00576448, 0.00505302, 0.00351423, 0.000294284, -0.00626459, -0.0194779", \
                            "0.00617054, 0.00565969, 0.00494285, 0.00342803, 0.00024822, -0.00627394, -0.0194621", \
                            "0.0062393, 0.0056781, 0.00492552, 0.00338846, 0.000220173, -0.0062748, -0.0194358", \
                            "0.00653945, 0.00591436, 0.00510587, 0.00350355, 0.000285219, -0.00622704, -0.0193849", \
                            "0.00719631, 0.00650149, 0.00561918, 0.00391552, 0.00058523, -0.00602369, -0.0192419", \
                            "0.00835458, 0.00758188, 0.00661808, 0.00479166, 0.00129379, -0.0055007, -0.0188856");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000272558, 0.000257069, 0.000261822, 0.000267511, 0.000256837, 0.000225909, 0.000177803", \
                            "0.000198867, 0.000199486, 0.000219681, 0.000240481, 0.000241277, 0.00021691, 0.000174024", \
                            "0.000119068, 0.000127639, 0.00015985, 0.000197458, 0.000216016, 0.000202785, 0.000165698", \
                            "8.10868e-05, 7.24422e-05, 0.000102858, 0.000149541, 0.000182024, 0.000183573, 0.000155868", \
                            "0.00017412, 0.000116091, 0.000111563, 0.000134797, 0.000162113, 0.000168898, 0.000147058", \
                            "0.000570669, 0.000426293, 0.000343897, 0.00027964, 0.00023797, 0.000205784, 0.000165699", \
                            "0.00155158, 0.00127958, 0.00107353, 0.000844212, 0.000623309, 0.000439821, 0.000297743");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00871419, 0.00813392, 0.00733582, 0.00571078, 0.00242813, -0.00416508, -0.0173861", \
                            "0.00863588, 0.00807366, 0.0072948, 0.00569317, 0.00243157, -0.00415012, -0.0173664", \
                            "0.00859534, 0.0080394, 0.00727253, 0.00569232, 0.00245754, -0.00409678, -0.0172947", \
                            "0.00865981, 0.00808573, 0.00731169, 0.0057376, 0.0025246, -0.00400254, -0.0171783", \
                            "0.00892997, 0.00831667, 0.00750828, 0.00589854, 0.00266431, -0.00386302, -0.0170284", \
                            "0.00954077, 0.00887527, 0.00800998, 0.00632086, 0.00299753, -0.00360594, -0.0168185", \
                            "0.0106119, 0.00989279, 0.00896533, 0.00717217, 0.0037025, -0.00306963, -0.0164328");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000178229, 0.000178879, 0.000183863, 0.000183522, 0.000168786, 0.000135086, 8.56603e-05", \
                            "0.000113889, 0.000132399, 0.000149555, 0.000162613, 0.000157173, 0.000128709, 8.27074e-05", \
                            "2.43158e-05, 5.91412e-05, 9.38655e-05, 0.000124601, 0.000133699, 0.00011601, 7.67862e-05", \
                            "-5.80697e-05, -2.53576e-05, 1.93817e-05, 6.81185e-05, 9.80662e-05, 9.60884e-05, 6.57037e-05", \
                            "-7.70644e-05, -6.82813e-05, -3.74581e-05, 1.0087e-05, 5.33548e-05, 6.79415e-05, 5.02379e-05", \
                            "0.000108637, 5.36953e-05, 3.52356e-05, 3.57223e-05, 4.99655e-05, 5.78636e-05, 4.2677e-05", \
                            "0.000804258, 0.000617821, 0.000487477, 0.000357839, 0.000248903, 0.00016583, 9.81428e-05");
                }
            }
        }
    }
}
