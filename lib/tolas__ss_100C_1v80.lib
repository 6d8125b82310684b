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
        area : 11.2608;
        cell_leakage_power : 3.30483;
        leakage_power () {
            when : "!A";
            value : 4.04538;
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
            capacitance : 0.004157;
            rise_capacitance : 0.003943;
            fall_capacitance : 0.004372;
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
                    values ("0.104357, 0.138837, 0.183367, 0.270143, 0.440289, 0.776929, 1.447300", \
                            "0.114457, 0.148730, 0.193329, 0.280400, 0.451030, 0.788168, 1.458800", \
                            "0.135673, 0.169494, 0.213802, 0.300800, 0.471592, 0.808968, 1.479780", \
                            "0.178604, 0.211589, 0.255208, 0.341495, 0.511822, 0.849038, 1.519830", \
                            "0.263309, 0.295212, 0.337699, 0.422651, 0.591792, 0.928220, 1.598600", \
                            "0.400118, 0.447008, 0.498963, 0.584567, 0.751537, 1.086240, 1.755460", \
                            "0.597058, 0.669852, 0.750544, 0.879554, 1.071790, 1.402720, 2.069230");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.047105, 0.068465, 0.097064, 0.154449, 0.269376, 0.499366, 0.959432", \
                            "0.046996, 0.068436, 0.097010, 0.154364, 0.269225, 0.499133, 0.959062", \
                            "0.046759, 0.068216, 0.096900, 0.154259, 0.269120, 0.498994, 0.958859", \
                            "0.046445, 0.067959, 0.096680, 0.154118, 0.269022, 0.498896, 0.958734", \
                            "0.051144, 0.068290, 0.096499, 0.153971, 0.268909, 0.498803, 0.958638", \
                            "0.079754, 0.096374, 0.113754, 0.156064, 0.268818, 0.498716, 0.958546", \
                            "0.129097, 0.154803, 0.181436, 0.221528, 0.288530, 0.498652, 0.958464");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.040899, 0.060742, 0.086913, 0.138622, 0.241378, 0.446423, 0.856245", \
                            "0.050636, 0.070699, 0.097116, 0.149047, 0.251986, 0.457135, 0.867006", \
                            "0.072649, 0.092516, 0.119154, 0.171382, 0.274607, 0.479948, 0.889929", \
                            "0.116036, 0.138705, 0.165087, 0.217535, 0.321042, 0.526654, 0.936824", \
                            "0.186461, 0.224881, 0.258782, 0.311001, 0.414557, 0.620393, 1.030780", \
                            "0.301264, 0.363844, 0.420398, 0.496401, 0.602353, 0.807946, 1.218400", \
                            "0.488315, 0.585995, 0.678460, 0.805765, 0.968851, 1.184040, 1.593640");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.040702, 0.062582, 0.089315, 0.141468, 0.245606, 0.453762, 0.869993", \
                            "0.040104, 0.062435, 0.089254, 0.141469, 0.245607, 0.453754, 0.869993", \
                            "0.042372, 0.061933, 0.089218, 0.141466, 0.245598, 0.453756, 0.869993", \
                            "0.059487, 0.067595, 0.088943, 0.141454, 0.245607, 0.453761, 0.869991", \
                            "0.103203, 0.098701, 0.104102, 0.142218, 0.245607, 0.453754, 0.869992", \
                            "0.173917, 0.166920, 0.165359, 0.175514, 0.248405, 0.453761, 0.869993", \
                            "0.274755, 0.276407, 0.280222, 0.291129, 0.318671, 0.460743, 0.869993");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0108101, 0.0101705, 0.00930741, 0.00754373, 0.00391648, -0.00349767, -0.0184918", \
                            "0.0108175, 0.0101752, 0.00931756, 0.00756864, 0.00397325, -0.00340796, -0.0183929", \
                            "0.0108554, 0.0102156, 0.0093582, 0.00762098, 0.00404557, -0.00331476, -0.0182869", \
                            "0.0109828, 0.0103423, 0.00948322, 0.0077379, 0.00415295, -0.00321116, -0.0181847", \
                            "0.0113063, 0.0106459, 0.0097617, 0.00797408, 0.00433675, -0.00307147, -0.018074", \
                            "0.0119011, 0.011193, 0.010256, 0.00839118, 0.00465737, -0.00284355, -0.0179156", \
                            "0.012637, 0.0118904, 0.0109093, 0.00897247, 0.0051366, -0.00248419, -0.0176635");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.000195709, -0.00014255, -0.000114708, -9.62154e-05, -9.15005e-05, -9.64161e-05, -0.000107756", \
                            "-0.000303304, -0.000225632, -0.000174969, -0.000135446, -0.000114036, -0.000108285, -0.000113804", \
                            "-0.000438255, -0.00034325, -0.00027039, -0.000201379, -0.000154605, -0.000131073, -0.000125969", \
                            "-0.000554918, -0.000468681, -0.000388945, -0.000297249, -0.000219631, -0.00016975, -0.000147233", \
                            "-0.000577865, -0.000536276, -0.000481847, -0.000398608, -0.000304928, -0.000227779, -0.000181637", \
                            "-0.000417404, -0.000440344, -0.000446057, -0.000426746, -0.000370055, -0.000292976, -0.000228293", \
                            "1.0878e-05, -7.71369e-05, -0.000155104, -0.000241593, -0.000300366, -0.000301548, -0.0002619");
                }
            }
        }
    }
    cell (tl_nand2_1) {
        area : 16.8912;
        cell_leakage_power : 4.56923;
        leakage_power () {
            when : "!A&!B";
            value : 2.5062;
        }
        leakage_power () {
            when : "!A&B";
            value : 5.83985;
        }
        leakage_power () {
            when : "A&!B";
            value : 4.81231;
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
            capacitance : 0.004204;
            rise_capacitance : 0.003991;
            fall_capacitance : 0.004417;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003843;
            rise_capacitance : 0.003654;
            fall_capacitance : 0.004033;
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
                    values ("0.103760, 0.138186, 0.182828, 0.269798, 0.440044, 0.776761, 1.447000", \
                            "0.112017, 0.146056, 0.190628, 0.277948, 0.449044, 0.786700, 1.457670", \
                            "0.131818, 0.165336, 0.209552, 0.296747, 0.468233, 0.806609, 1.478290", \
                            "0.173723, 0.206510, 0.250091, 0.336625, 0.507755, 0.846225, 1.518250", \
                            "0.258362, 0.290558, 0.332982, 0.418126, 0.587950, 0.925557, 1.597200", \
                            "0.397612, 0.444490, 0.496607, 0.582385, 0.749514, 1.084830, 1.754890", \
                            "0.608105, 0.678043, 0.756499, 0.883289, 1.073890, 1.404430, 2.070770");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.048870, 0.070411, 0.099135, 0.156589, 0.271538, 0.501459, 0.961336", \
                            "0.048891, 0.070416, 0.099148, 0.156607, 0.271549, 0.501453, 0.961307", \
                            "0.048885, 0.070403, 0.099152, 0.156615, 0.271548, 0.501445, 0.961281", \
                            "0.048872, 0.070414, 0.099127, 0.156611, 0.271544, 0.501435, 0.961254", \
                            "0.055844, 0.071678, 0.099114, 0.156572, 0.271519, 0.501411, 0.961228", \
                            "0.085543, 0.101348, 0.118038, 0.159249, 0.271481, 0.501374, 0.961188", \
                            "0.134018, 0.158486, 0.184388, 0.223931, 0.290972, 0.501332, 0.961138");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.024842, 0.033028, 0.048549, 0.102642, 0.233500, 0.494026, 1.013830", \
                            "0.032893, 0.041061, 0.056449, 0.110504, 0.241545, 0.502206, 1.022090", \
                            "0.044851, 0.058044, 0.074765, 0.128376, 0.259633, 0.520482, 1.040470", \
                            "0.060484, 0.083710, 0.112511, 0.168385, 0.299515, 0.560516, 1.080620", \
                            "0.080658, 0.122583, 0.174056, 0.254208, 0.382969, 0.643722, 1.163770", \
                            "0.112082, 0.187565, 0.277157, 0.403604, 0.552866, 0.811694, 1.330910", \
                            "0.189428, 0.318625, 0.459357, 0.647369, 0.869663, 1.149990, 1.665890");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.016484, 0.033668, 0.073146, 0.160014, 0.301360, 0.552904, 1.055120", \
                            "0.018285, 0.033682, 0.072553, 0.159794, 0.301366, 0.552902, 1.055120", \
                            "0.029117, 0.041429, 0.075347, 0.159179, 0.301337, 0.552907, 1.055120", \
                            "0.051305, 0.068869, 0.094830, 0.163274, 0.301176, 0.552904, 1.055120", \
                            "0.095344, 0.124932, 0.152683, 0.191082, 0.299454, 0.552906, 1.055120", \
                            "0.182170, 0.230048, 0.261833, 0.272993, 0.320472, 0.552861, 1.055120", \
                            "0.343291, 0.402965, 0.430189, 0.424167, 0.426834, 0.571276, 1.055120");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.169401, 0.202660, 0.246227, 0.332116, 0.501827, 0.838694, 1.509810", \
                            "0.179078, 0.212613, 0.256551, 0.343054, 0.513529, 0.851070, 1.522550", \
                            "0.199166, 0.232796, 0.276924, 0.363814, 0.534920, 0.873200, 1.545280", \
                            "0.240250, 0.273663, 0.317618, 0.404371, 0.575533, 0.914098, 1.586530", \
                            "0.322972, 0.355857, 0.399270, 0.485311, 0.655755, 0.993822, 1.666020", \
                            "0.483800, 0.519712, 0.562669, 0.647301, 0.816064, 1.152570, 1.823590", \
                            "0.734628, 0.789369, 0.853689, 0.962460, 1.137210, 1.470270, 2.138450");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.062283, 0.084332, 0.113525, 0.171671, 0.287524, 0.518551, 0.979777", \
                            "0.062291, 0.084302, 0.113534, 0.171658, 0.287472, 0.518443, 0.979565", \
                            "0.062285, 0.084315, 0.113523, 0.171642, 0.287436, 0.518371, 0.979422", \
                            "0.062261, 0.084302, 0.113496, 0.171622, 0.287407, 0.518330, 0.979349", \
                            "0.062223, 0.084263, 0.113475, 0.171584, 0.287374, 0.518298, 0.979303", \
                            "0.076453, 0.092469, 0.116016, 0.171564, 0.287344, 0.518264, 0.979262", \
                            "0.121272, 0.145260, 0.171265, 0.211894, 0.294305, 0.518234, 0.979222");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.061974, 0.085153, 0.117597, 0.182840, 0.312962, 0.572817, 1.092260", \
                            "0.069954, 0.093256, 0.125850, 0.191253, 0.321484, 0.581410, 1.100890", \
                            "0.086563, 0.110120, 0.142923, 0.208573, 0.339018, 0.599089, 1.118660", \
                            "0.121542, 0.148085, 0.181395, 0.247500, 0.378359, 0.638737, 1.158500", \
                            "0.182729, 0.222155, 0.263025, 0.330721, 0.462260, 0.723187, 1.243320", \
                            "0.277917, 0.345399, 0.407763, 0.495676, 0.631783, 0.893672, 1.414480", \
                            "0.423322, 0.536530, 0.640515, 0.779109, 0.961141, 1.233480, 1.755780");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.050712, 0.077900, 0.111792, 0.175816, 0.301656, 0.552902, 1.055120", \
                            "0.050505, 0.077807, 0.111741, 0.175806, 0.301661, 0.552906, 1.055120", \
                            "0.051017, 0.077856, 0.111741, 0.175814, 0.301662, 0.552906, 1.055120", \
                            "0.061130, 0.082524, 0.112361, 0.175835, 0.301652, 0.552905, 1.055120", \
                            "0.095597, 0.108335, 0.125882, 0.177408, 0.301656, 0.552906, 1.055120", \
                            "0.171596, 0.175545, 0.178846, 0.203542, 0.304253, 0.552906, 1.055120", \
                            "0.308424, 0.303498, 0.294821, 0.299699, 0.354390, 0.557234, 1.055120");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00988368, 0.00941826, 0.00870334, 0.00708867, 0.00356125, -0.0038048, -0.0187983", \
                            "0.00976402, 0.00926713, 0.00854295, 0.00695709, 0.00350257, -0.00378159, -0.0187193", \
                            "0.0097926, 0.00925775, 0.00850839, 0.00691226, 0.0034905, -0.00373191, -0.018608", \
                            "0.0100224, 0.0094424, 0.00865166, 0.00701197, 0.00356591, -0.00364606, -0.0184936", \
                            "0.0105543, 0.00991399, 0.00906006, 0.00733361, 0.00379881, -0.00347526, -0.018351", \
                            "0.0114936, 0.0107761, 0.00983888, 0.00799039, 0.00430259, -0.00312035, -0.0181055", \
                            "0.0128241, 0.012035, 0.0110182, 0.00904132, 0.00517226, -0.00246757, -0.0176542");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("8.17818e-05, 0.000123383, 0.000152533, 0.000174031, 0.00018205, 0.000178486, 0.000164141", \
                            "-5.86655e-06, 5.6085e-05, 9.99419e-05, 0.000138278, 0.000162113, 0.000167437, 0.000158634", \
                            "-0.00011318, -3.79181e-05, 2.33327e-05, 8.35945e-05, 0.000127645, 0.000147667, 0.000148408", \
                            "-0.000191727, -0.000125988, -6.22864e-05, 1.34541e-05, 7.88984e-05, 0.000118483, 0.000131856", \
                            "-0.000136478, -0.000117526, -8.52361e-05, -2.94422e-05, 3.64711e-05, 8.80752e-05, 0.000113818", \
                            "0.000224632, 0.000156576, 0.000111652, 8.06565e-05, 7.88331e-05, 9.76444e-05, 0.000112867", \
                            "0.00110682, 0.000929652, 0.000773265, 0.000585042, 0.000405552, 0.000276287, 0.0002001");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0163061, 0.0156748, 0.0148059, 0.0130188, 0.00935902, 0.0019338, -0.0130363", \
                            "0.0163101, 0.0157033, 0.0148654, 0.0131299, 0.00953165, 0.00215503, -0.0128007", \
                            "0.0163733, 0.0157741, 0.0149529, 0.01325, 0.0097052, 0.00238816, -0.0125256", \
                            "0.0165746, 0.0159617, 0.015129, 0.0134185, 0.00988094, 0.00258802, -0.0122995", \
                            "0.0169997, 0.0163528, 0.0154839, 0.0137228, 0.0101327, 0.00280108, -0.0121046", \
                            "0.0177142, 0.0170212, 0.0161008, 0.0142593, 0.0105653, 0.00312945, -0.0118607", \
                            "0.018696, 0.0179587, 0.0169897, 0.0150658, 0.011249, 0.00365965, -0.0114772");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000252196, 0.000269502, 0.000279287, 0.000284127, 0.000281933, 0.000270741, 0.000253677", \
                            "0.000196491, 0.000228066, 0.000248149, 0.000263874, 0.000270168, 0.000265264, 0.000251215", \
                            "0.000111354, 0.000159386, 0.000194626, 0.000226729, 0.000247228, 0.000252612, 0.000244107", \
                            "4.90983e-06, 6.30062e-05, 0.000111589, 0.000164187, 0.000206562, 0.000228206, 0.000231243", \
                            "-8.18768e-05, -3.29056e-05, 1.64146e-05, 8.00062e-05, 0.000143285, 0.00018744, 0.000207656", \
                            "-8.61161e-05, -6.37807e-05, -3.56857e-05, 1.08587e-05, 7.31027e-05, 0.000132631, 0.000171586", \
                            "0.0001357, 0.000104151, 8.37954e-05, 7.0242e-05, 7.58481e-05, 0.000104597, 0.000139655");
                }
            }
        }
    }
}
