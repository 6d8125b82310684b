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
    cell (tl_xor2_1) {
        area : 50.6736;
        cell_leakage_power : 5.75618;
        leakage_power () {
            when : "!A&!B";
            value : 4.94503;
        }
        leakage_power () {
            when : "!A&B";
            value : 8.16072;
        }
        leakage_power () {
            when : "A&!B";
            value : 5.641;
        }
        leakage_power () {
            when : "A&B";
            value : 4.27797;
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
            capacitance : 0.004433;
            rise_capacitance : 0.004256;
            fall_capacitance : 0.004610;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.005018;
            rise_capacitance : 0.004911;
            fall_capacitance : 0.005126;
        }
        pin (X) {
            direction : output;
            function : "(A^B)";
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            output_voltage : tolas_output;
            max_capacitance : 0.064;
            max_transition : 0.64;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.399081, 0.455825, 0.528910, 0.669850, 0.940434, 1.459740, 2.456590", \
                            "0.405297, 0.462049, 0.535134, 0.676080, 0.946707, 1.466050, 2.462900", \
                            "0.420076, 0.476794, 0.549854, 0.690801, 0.961489, 1.480940, 2.477850", \
                            "0.455100, 0.511710, 0.584679, 0.725577, 0.996390, 1.516120, 2.513300", \
                            "0.536584, 0.593028, 0.665893, 0.806782, 1.077810, 1.597980, 2.595620", \
                            "0.711629, 0.767805, 0.840418, 0.981010, 1.251820, 1.771970, 2.769730", \
                            "1.043870, 1.100170, 1.172270, 1.312060, 1.581940, 2.101310, 3.098670");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.100414, 0.132710, 0.174539, 0.255585, 0.411890, 0.712754, 1.292060", \
                            "0.100395, 0.132694, 0.174546, 0.255578, 0.411881, 0.712748, 1.292060", \
                            "0.100387, 0.132688, 0.174524, 0.255570, 0.411879, 0.712739, 1.292050", \
                            "0.100365, 0.132690, 0.174547, 0.255588, 0.411880, 0.712729, 1.292030", \
                            "0.100441, 0.132738, 0.174595, 0.255613, 0.411885, 0.712703, 1.291980", \
                            "0.100935, 0.133139, 0.174940, 0.255896, 0.412094, 0.712844, 1.292060", \
                            "0.103415, 0.135162, 0.176838, 0.257373, 0.413257, 0.713767, 1.292790");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.410200, 0.433791, 0.463111, 0.521525, 0.652148, 0.897737, 1.361270", \
                            "0.418967, 0.442602, 0.471963, 0.530475, 0.661182, 0.906806, 1.370320", \
                            "0.437901, 0.461511, 0.490863, 0.549426, 0.680275, 0.925968, 1.389470", \
                            "0.474477, 0.498008, 0.527292, 0.585811, 0.716770, 0.962589, 1.426120", \
                            "0.543724, 0.567148, 0.596311, 0.654661, 0.785661, 1.031790, 1.495520", \
                            "0.680693, 0.703920, 0.732839, 0.790824, 0.921803, 1.168810, 1.633310", \
                            "0.941145, 0.966475, 0.997600, 1.058780, 1.192710, 1.441190, 1.906880");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.061502, 0.077949, 0.103420, 0.170511, 0.306139, 0.527341, 0.977706", \
                            "0.061505, 0.077950, 0.103424, 0.170515, 0.306142, 0.527343, 0.977718", \
                            "0.061503, 0.077948, 0.103419, 0.170531, 0.306163, 0.527336, 0.977728", \
                            "0.061499, 0.077951, 0.103421, 0.170541, 0.306176, 0.527315, 0.977735", \
                            "0.061508, 0.077956, 0.103405, 0.170477, 0.306171, 0.527293, 0.977739", \
                            "0.061608, 0.078017, 0.103336, 0.170106, 0.306096, 0.527297, 0.977715", \
                            "0.069318, 0.086137, 0.111640, 0.177473, 0.309926, 0.527885, 0.977663");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.145638, 0.179739, 0.224356, 0.312443, 0.486970, 0.834728, 1.529090", \
                            "0.153866, 0.188166, 0.233095, 0.321602, 0.496590, 0.844712, 1.539340", \
                            "0.172362, 0.206598, 0.251621, 0.340480, 0.515987, 0.864640, 1.559650", \
                            "0.211423, 0.245506, 0.290453, 0.379377, 0.555259, 0.904476, 1.600020", \
                            "0.289766, 0.323894, 0.368774, 0.457624, 0.633630, 0.983234, 1.679290", \
                            "0.429233, 0.474103, 0.525390, 0.615134, 0.791063, 1.140640, 1.836840", \
                            "0.652443, 0.717567, 0.791911, 0.914664, 1.107980, 1.457200, 2.152680");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.064592, 0.085949, 0.114164, 0.170239, 0.281794, 0.504584, 0.949988", \
                            "0.064597, 0.085946, 0.114180, 0.170245, 0.281807, 0.504588, 0.949996", \
                            "0.064604, 0.085951, 0.114180, 0.170243, 0.281801, 0.504584, 0.949986", \
                            "0.064630, 0.085956, 0.114179, 0.170246, 0.281802, 0.504588, 0.950000", \
                            "0.067099, 0.086347, 0.114206, 0.170243, 0.281808, 0.504591, 0.950003", \
                            "0.098234, 0.109393, 0.125290, 0.170955, 0.281801, 0.504579, 0.949969", \
                            "0.156670, 0.169064, 0.185776, 0.218410, 0.291761, 0.504583, 0.949992");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.067553, 0.085570, 0.112550, 0.181875, 0.377809, 0.796768, 1.629650", \
                            "0.073160, 0.091147, 0.118082, 0.187165, 0.382888, 0.801906, 1.634810", \
                            "0.085750, 0.103620, 0.130471, 0.199335, 0.394963, 0.814141, 1.647150", \
                            "0.113924, 0.132796, 0.158813, 0.227270, 0.422748, 0.842153, 1.675310", \
                            "0.153432, 0.183125, 0.220538, 0.293112, 0.487652, 0.906943, 1.740070", \
                            "0.205693, 0.254531, 0.316694, 0.433104, 0.636986, 1.054330, 1.886380", \
                            "0.290101, 0.372836, 0.478540, 0.670366, 0.955060, 1.370620, 2.198270");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.058963, 0.086172, 0.134827, 0.264474, 0.520853, 0.944625, 1.742380", \
                            "0.058566, 0.085710, 0.134155, 0.263779, 0.520524, 0.944677, 1.742470", \
                            "0.057411, 0.084693, 0.133249, 0.262926, 0.520155, 0.944700, 1.742520", \
                            "0.068209, 0.090297, 0.134348, 0.261761, 0.519726, 0.944701, 1.742550", \
                            "0.111175, 0.133029, 0.166641, 0.275547, 0.518928, 0.944690, 1.742560", \
                            "0.194441, 0.231009, 0.276645, 0.357074, 0.540825, 0.944495, 1.742560", \
                            "0.356394, 0.418765, 0.487567, 0.572054, 0.656744, 0.948823, 1.742560");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.304363, 0.361932, 0.435754, 0.577657, 0.849263, 1.368860, 2.364000", \
                            "0.311373, 0.368944, 0.442763, 0.584669, 0.856239, 1.375740, 2.370760", \
                            "0.326350, 0.383900, 0.457715, 0.599622, 0.871196, 1.390640, 2.385530", \
                            "0.360970, 0.418437, 0.492195, 0.634100, 0.905776, 1.425360, 2.420290", \
                            "0.440777, 0.497842, 0.571273, 0.712894, 0.984516, 1.504300, 2.499510", \
                            "0.604026, 0.660222, 0.732810, 0.873447, 1.144260, 1.663710, 2.659060", \
                            "0.905514, 0.962702, 1.034500, 1.173500, 1.442450, 1.960530, 2.955350");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.092386, 0.123946, 0.165218, 0.245546, 0.400835, 0.700181, 1.277190", \
                            "0.092377, 0.123917, 0.165197, 0.245532, 0.400824, 0.700176, 1.277190", \
                            "0.092291, 0.123852, 0.165148, 0.245498, 0.400792, 0.700156, 1.277180", \
                            "0.092220, 0.123802, 0.165103, 0.245451, 0.400756, 0.700118, 1.277150", \
                            "0.092344, 0.123907, 0.165215, 0.245563, 0.400850, 0.700189, 1.277190", \
                            "0.094578, 0.125347, 0.166351, 0.246492, 0.401620, 0.700838, 1.277740", \
                            "0.108582, 0.133889, 0.171574, 0.249905, 0.404095, 0.702809, 1.279370");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.371616, 0.394585, 0.422921, 0.478909, 0.606354, 0.853526, 1.317690", \
                            "0.376307, 0.399295, 0.427638, 0.483594, 0.611031, 0.858398, 1.322680", \
                            "0.389819, 0.412764, 0.441080, 0.497005, 0.624438, 0.871988, 1.336380", \
                            "0.421611, 0.444469, 0.472696, 0.528518, 0.655949, 0.903699, 1.368220", \
                            "0.489669, 0.512403, 0.540487, 0.596102, 0.723474, 0.971589, 1.436390", \
                            "0.630145, 0.652703, 0.680571, 0.735847, 0.863063, 1.111980, 1.577500", \
                            "0.885006, 0.911807, 0.943768, 1.004460, 1.137850, 1.388430, 1.854610");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.060636, 0.076306, 0.100278, 0.164538, 0.303660, 0.527668, 0.976866", \
                            "0.060575, 0.076218, 0.100136, 0.164286, 0.303641, 0.527802, 0.976953", \
                            "0.060545, 0.076155, 0.100021, 0.164110, 0.303634, 0.527912, 0.977039", \
                            "0.060515, 0.076107, 0.099931, 0.163947, 0.303634, 0.527995, 0.977114", \
                            "0.060506, 0.076076, 0.099848, 0.163703, 0.303581, 0.528064, 0.977168", \
                            "0.060719, 0.076235, 0.099838, 0.163262, 0.303454, 0.528160, 0.977199", \
                            "0.076720, 0.092470, 0.115685, 0.178132, 0.312410, 0.529762, 0.977328");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.174096, 0.207809, 0.252285, 0.340426, 0.515560, 0.864824, 1.562770", \
                            "0.183286, 0.217212, 0.261864, 0.350247, 0.525627, 0.875085, 1.573160", \
                            "0.202665, 0.236725, 0.281585, 0.370263, 0.546034, 0.895815, 1.594140", \
                            "0.242158, 0.276289, 0.321241, 0.410206, 0.586405, 0.936699, 1.635460", \
                            "0.320786, 0.354929, 0.399940, 0.489025, 0.665557, 1.016350, 1.715650", \
                            "0.470839, 0.510584, 0.557530, 0.646670, 0.823219, 1.174100, 1.873630", \
                            "0.713606, 0.771412, 0.838960, 0.953440, 1.140080, 1.490440, 2.189190");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.071328, 0.092624, 0.120860, 0.177093, 0.289267, 0.513284, 0.961525", \
                            "0.071324, 0.092626, 0.120860, 0.177088, 0.289268, 0.513291, 0.961532", \
                            "0.071323, 0.092625, 0.120856, 0.177079, 0.289266, 0.513287, 0.961533", \
                            "0.071319, 0.092625, 0.120855, 0.177087, 0.289254, 0.513281, 0.961545", \
                            "0.071574, 0.092630, 0.120841, 0.177062, 0.289240, 0.513264, 0.961533", \
                            "0.091378, 0.104460, 0.125231, 0.177091, 0.289188, 0.513202, 0.961467", \
                            "0.142802, 0.158383, 0.177667, 0.213395, 0.294671, 0.513069, 0.961337");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.088205, 0.110125, 0.143563, 0.228261, 0.434011, 0.852084, 1.684200", \
                            "0.093374, 0.115259, 0.148623, 0.233139, 0.438887, 0.857047, 1.689220", \
                            "0.103444, 0.125323, 0.158629, 0.243025, 0.448915, 0.867289, 1.699610", \
                            "0.126430, 0.148464, 0.181614, 0.265958, 0.472216, 0.891041, 1.723640", \
                            "0.166559, 0.196222, 0.236178, 0.322776, 0.529710, 0.949390, 1.782590", \
                            "0.228734, 0.277042, 0.338753, 0.456011, 0.669712, 1.090630, 1.924730", \
                            "0.327465, 0.412725, 0.520208, 0.706216, 0.976000, 1.401360, 2.236010");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.074546, 0.109837, 0.168829, 0.299236, 0.537536, 0.946612, 1.744050", \
                            "0.074123, 0.109292, 0.168185, 0.298728, 0.537378, 0.946611, 1.744050", \
                            "0.073200, 0.108420, 0.167307, 0.298102, 0.537193, 0.946611, 1.744050", \
                            "0.077710, 0.110197, 0.166891, 0.297231, 0.536971, 0.946608, 1.744050", \
                            "0.106481, 0.136142, 0.185098, 0.303858, 0.536574, 0.946606, 1.744050", \
                            "0.180905, 0.218014, 0.267029, 0.358158, 0.547168, 0.946570, 1.744050", \
                            "0.340012, 0.396955, 0.454843, 0.525392, 0.622895, 0.949187, 1.744050");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0109317, 0.0103763, 0.00963982, 0.00815752, 0.00521163, -0.000642714, -0.0123816", \
                            "0.0108874, 0.010334, 0.00959411, 0.0081145, 0.00516789, -0.00068303, -0.0124178", \
                            "0.0108326, 0.0102786, 0.00953813, 0.00805529, 0.00511444, -0.000731083, -0.0124578", \
                            "0.0107711, 0.0102092, 0.00946309, 0.00798006, 0.00504299, -0.000782729, -0.0124855", \
                            "0.0107201, 0.0101503, 0.00939958, 0.00791691, 0.00499352, -0.0008034, -0.0124671", \
                            "0.0109394, 0.0103559, 0.00959187, 0.00809301, 0.00515666, -0.000640083, -0.0122809", \
                            "0.0117334, 0.0111224, 0.0103282, 0.0087845, 0.00579037, -6.05492e-05, -0.0117142");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0184586, 0.0184235, 0.0184862, 0.0186421, 0.0188037, 0.0188708, 0.018847", \
                            "0.0184041, 0.0183698, 0.0184373, 0.0185971, 0.0187615, 0.0188297, 0.018803", \
                            "0.0183609, 0.0183263, 0.0183915, 0.0185552, 0.0187281, 0.0188008, 0.0187719", \
                            "0.0183415, 0.0183052, 0.0183689, 0.018532, 0.0187128, 0.0187956, 0.018768", \
                            "0.0183404, 0.0183002, 0.0183572, 0.018511, 0.0186979, 0.0188058, 0.0187952", \
                            "0.0183968, 0.0183415, 0.0183792, 0.0185128, 0.0187095, 0.0188748, 0.0189252", \
                            "0.0187909, 0.0187164, 0.018732, 0.0188353, 0.0190265, 0.0192467, 0.0193854");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0141205, 0.0136495, 0.012971, 0.0115426, 0.00859532, 0.00261913, -0.00941514", \
                            "0.0139663, 0.0135157, 0.0128634, 0.0114726, 0.00856397, 0.00261856, -0.00939555", \
                            "0.0138329, 0.0133778, 0.012733, 0.0113723, 0.00850776, 0.00260807, -0.00937256", \
                            "0.0137524, 0.0132825, 0.0126332, 0.0112766, 0.00844555, 0.00259176, -0.00934639", \
                            "0.0137479, 0.0132606, 0.0125987, 0.0112339, 0.00840861, 0.00258632, -0.00930845", \
                            "0.0139986, 0.0134661, 0.0127617, 0.0113497, 0.00848701, 0.00264763, -0.00923797", \
                            "0.0150365, 0.0144002, 0.0135916, 0.0120356, 0.0090085, 0.00301269, -0.0089854");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00251128, 0.00251749, 0.00252775, 0.00254563, 0.00257099, 0.0026031, 0.00264749", \
                            "0.00238401, 0.00239355, 0.00241168, 0.00243521, 0.00246388, 0.00250052, 0.00254533", \
                            "0.00223704, 0.00225683, 0.00228321, 0.00231871, 0.00235791, 0.00240005, 0.00244855", \
                            "0.00211834, 0.00214127, 0.00217273, 0.00221575, 0.00226782, 0.00231895, 0.00237352", \
                            "0.00209465, 0.00210415, 0.00212513, 0.00216241, 0.00221315, 0.00226724, 0.00232334", \
                            "0.00235277, 0.00231906, 0.00229631, 0.00227887, 0.00227885, 0.00229535, 0.0023259", \
                            "0.00324059, 0.00312999, 0.00301904, 0.00287262, 0.00271499, 0.002581, 0.00249302");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0069198, 0.006388, 0.00567591, 0.00424446, 0.00137184, -0.00439087, -0.0160356", \
                            "0.00689489, 0.00636318, 0.00565248, 0.00422102, 0.00134606, -0.00442186, -0.0160718", \
                            "0.0068429, 0.00631128, 0.00560092, 0.00417073, 0.0012945, -0.00447468, -0.0161281", \
                            "0.00677537, 0.00623995, 0.00552787, 0.00410019, 0.00123297, -0.00452685, -0.0161685", \
                            "0.00683414, 0.00628022, 0.00555096, 0.00410655, 0.00123392, -0.00451438, -0.0161325", \
                            "0.00728362, 0.00668846, 0.00591916, 0.00442219, 0.00149845, -0.00428316, -0.0159002", \
                            "0.00839066, 0.00773834, 0.00691117, 0.00532978, 0.00229912, -0.00358599, -0.0152556");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0172164, 0.0171311, 0.0171561, 0.0172784, 0.0174244, 0.0175178, 0.0175472", \
                            "0.0171121, 0.0170273, 0.017054, 0.0171786, 0.0173298, 0.0174274, 0.0174589", \
                            "0.0170326, 0.016947, 0.0169735, 0.0171, 0.0172554, 0.0173576, 0.0173916", \
                            "0.0170213, 0.0169327, 0.016957, 0.0170822, 0.017243, 0.0173543, 0.0173939", \
                            "0.0171187, 0.0170237, 0.0170407, 0.0171569, 0.017323, 0.0174566, 0.0175147", \
                            "0.0173754, 0.0172636, 0.0172601, 0.0173596, 0.0175335, 0.0177139, 0.0178252", \
                            "0.0180705, 0.0179226, 0.0178787, 0.0179215, 0.0180543, 0.0182463, 0.0184121");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0165094, 0.0159768, 0.0152525, 0.0137842, 0.0108162, 0.00484628, -0.00716516", \
                            "0.0164437, 0.0159279, 0.0152201, 0.0137722, 0.0108245, 0.00487114, -0.00712752", \
                            "0.0163829, 0.0158787, 0.0151877, 0.0137666, 0.0108515, 0.00492643, -0.00705225", \
                            "0.0163469, 0.0158468, 0.0151669, 0.013769, 0.010891, 0.00500893, -0.00693411", \
                            "0.0163508, 0.0158514, 0.0151722, 0.0137837, 0.0109325, 0.00509202, -0.00680584", \
                            "0.0165606, 0.0160336, 0.0153303, 0.0139157, 0.0110465, 0.00520458, -0.00667528", \
                            "0.0174845, 0.0168856, 0.0161052, 0.0145764, 0.0115688, 0.00558881, -0.00639077");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00329025, 0.00329609, 0.0033032, 0.00331132, 0.00332431, 0.00333817, 0.00335753", \
                            "0.00322989, 0.00324101, 0.00325168, 0.00326559, 0.00328242, 0.00329891, 0.00332026", \
                            "0.00314437, 0.00316452, 0.00318585, 0.00321123, 0.00323873, 0.00326342, 0.00328919", \
                            "0.00303904, 0.00306999, 0.00310163, 0.00314249, 0.00318853, 0.00322757, 0.00326275", \
                            "0.00295418, 0.00298469, 0.00302066, 0.00307032, 0.00313274, 0.00318893, 0.00323787", \
                            "0.00303302, 0.00303774, 0.00305027, 0.00307772, 0.00312527, 0.00317887, 0.00322975", \
                            "0.00358742, 0.00352788, 0.00347199, 0.00340584, 0.00335305, 0.00332061, 0.00331214");
                }
            }
        }
    }
}
