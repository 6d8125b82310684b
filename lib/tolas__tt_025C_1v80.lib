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
        cell_leakage_power : 0.443091;
        leakage_power () {
            when : "!A";
            value : 0.629739;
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
            capacitance : 0.004139;
            rise_capacitance : 0.003890;
            fall_capacitance : 0.004388;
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
                    values ("0.103412, 0.139358, 0.185879, 0.276519, 0.454021, 0.804835, 1.503130", \
                            "0.114138, 0.149914, 0.196439, 0.287326, 0.465258, 0.816559, 1.515150", \
                            "0.136405, 0.171746, 0.217963, 0.308734, 0.486823, 0.838363, 1.537180", \
                            "0.181420, 0.215876, 0.261474, 0.351601, 0.529303, 0.880769, 1.579630", \
                            "0.271019, 0.304055, 0.348474, 0.437294, 0.613914, 0.964756, 1.663350", \
                            "0.426000, 0.472065, 0.522450, 0.609191, 0.783491, 1.132680, 1.830300", \
                            "0.666806, 0.738611, 0.817043, 0.940839, 1.125530, 1.470110, 2.164790");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.047810, 0.070396, 0.100743, 0.161730, 0.283991, 0.528733, 1.018310", \
                            "0.047618, 0.070324, 0.100682, 0.161652, 0.283902, 0.528600, 1.018110", \
                            "0.047289, 0.070100, 0.100552, 0.161576, 0.283838, 0.528530, 1.018020", \
                            "0.046850, 0.069808, 0.100355, 0.161477, 0.283778, 0.528483, 1.017960", \
                            "0.049905, 0.069603, 0.100201, 0.161370, 0.283714, 0.528439, 1.017920", \
                            "0.078978, 0.094499, 0.111756, 0.161613, 0.283658, 0.528400, 1.017890", \
                            "0.132264, 0.156479, 0.180950, 0.217146, 0.293167, 0.528369, 1.017850");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.036040, 0.052761, 0.074680, 0.118009, 0.204230, 0.376353, 0.720426", \
                            "0.046717, 0.063634, 0.085720, 0.129196, 0.215524, 0.387707, 0.731807", \
                            "0.070052, 0.086822, 0.109095, 0.152780, 0.239272, 0.411581, 0.755748", \
                            "0.114247, 0.135021, 0.157083, 0.200955, 0.287679, 0.460159, 0.804441", \
                            "0.186175, 0.222491, 0.253385, 0.298003, 0.384814, 0.557476, 0.901913", \
                            "0.302413, 0.365151, 0.418396, 0.487807, 0.579546, 0.752095, 1.096630", \
                            "0.489337, 0.594827, 0.686396, 0.806145, 0.954736, 1.142130, 1.486050");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.034115, 0.052491, 0.075229, 0.120028, 0.209580, 0.388621, 0.746684", \
                            "0.033694, 0.052410, 0.075231, 0.120017, 0.209579, 0.388620, 0.746683", \
                            "0.036979, 0.051955, 0.075169, 0.120031, 0.209575, 0.388625, 0.746684", \
                            "0.054935, 0.058704, 0.075454, 0.120026, 0.209575, 0.388624, 0.746681", \
                            "0.098936, 0.090240, 0.091834, 0.121891, 0.209578, 0.388619, 0.746685", \
                            "0.176846, 0.158480, 0.152416, 0.157462, 0.214644, 0.388628, 0.746683", \
                            "0.302321, 0.277215, 0.267877, 0.269808, 0.288731, 0.400180, 0.746681");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0103919, 0.00976959, 0.00893892, 0.00725374, 0.00377951, -0.00337197, -0.0178821", \
                            "0.0103984, 0.0097766, 0.00895042, 0.00728252, 0.00384322, -0.00326849, -0.0177579", \
                            "0.0104301, 0.00981136, 0.00898639, 0.00732857, 0.00391141, -0.00317906, -0.0176518", \
                            "0.0105365, 0.00992143, 0.00910136, 0.00744047, 0.00401341, -0.00307778, -0.0175474", \
                            "0.0108265, 0.0101971, 0.00935612, 0.00765456, 0.00417547, -0.00295513, -0.0174449", \
                            "0.0113558, 0.0106816, 0.00979148, 0.00801468, 0.00444308, -0.00276925, -0.017312", \
                            "0.011991, 0.0112804, 0.0103467, 0.00850003, 0.00483284, -0.0024855, -0.0171145");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.00028989, -0.000244488, -0.000222445, -0.000209269, -0.000205939, -0.000209621, -0.000217113", \
                            "-0.000381445, -0.000310122, -0.000268464, -0.000237297, -0.000222976, -0.000218273, -0.000221587", \
                            "-0.000507426, -0.000414849, -0.000348115, -0.00029057, -0.000253977, -0.000235653, -0.000230656", \
                            "-0.000640512, -0.000544218, -0.000462384, -0.00037596, -0.000308442, -0.000266737, -0.000247426", \
                            "-0.00073316, -0.000664022, -0.000589834, -0.000491224, -0.00039345, -0.000320736, -0.000277991", \
                            "-0.000743548, -0.000715853, -0.000675475, -0.000602962, -0.000502293, -0.000402034, -0.000328586", \
                            "-0.000617527, -0.000636971, -0.000644524, -0.000633145, -0.000582972, -0.000494717, -0.000401369");
                }
            }
        }
    }
    cell (tl_nand2_1) {
        area : 16.8912;
        cell_leakage_power : 0.616697;
        leakage_power () {
            when : "!A&!B";
            value : 0.326729;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.904397;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.726062;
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
            capacitance : 0.004188;
            rise_capacitance : 0.003939;
            fall_capacitance : 0.004437;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.003821;
            rise_capacitance : 0.003600;
            fall_capacitance : 0.004041;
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
                    values ("0.101860, 0.137749, 0.184370, 0.275277, 0.453087, 0.804205, 1.502670", \
                            "0.111100, 0.146623, 0.193113, 0.284203, 0.462753, 0.814851, 1.514100", \
                            "0.132194, 0.167214, 0.213393, 0.304407, 0.483287, 0.836028, 1.535960", \
                            "0.176323, 0.210604, 0.256177, 0.346600, 0.525198, 0.878075, 1.578340", \
                            "0.266250, 0.299083, 0.343448, 0.432494, 0.609917, 0.962118, 1.662160", \
                            "0.422303, 0.468602, 0.519361, 0.606198, 0.780802, 1.130870, 1.829620", \
                            "0.672798, 0.742341, 0.819259, 0.941806, 1.125910, 1.470500, 2.165510");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.049460, 0.072390, 0.102961, 0.164143, 0.286494, 0.531241, 1.020750", \
                            "0.049433, 0.072397, 0.102973, 0.164150, 0.286493, 0.531238, 1.020730", \
                            "0.049462, 0.072395, 0.102981, 0.164152, 0.286499, 0.531234, 1.020720", \
                            "0.049443, 0.072397, 0.102966, 0.164140, 0.286491, 0.531229, 1.020710", \
                            "0.054639, 0.072753, 0.102957, 0.164125, 0.286481, 0.531220, 1.020700", \
                            "0.085523, 0.100061, 0.116299, 0.164711, 0.286470, 0.531207, 1.020690", \
                            "0.138620, 0.161603, 0.185276, 0.220645, 0.296214, 0.531193, 1.020680");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.021049, 0.027699, 0.040819, 0.088781, 0.200810, 0.423297, 0.867170", \
                            "0.029029, 0.036477, 0.049536, 0.097425, 0.209571, 0.432132, 0.876043", \
                            "0.040241, 0.053241, 0.069476, 0.116913, 0.229187, 0.451844, 0.895813", \
                            "0.055076, 0.078646, 0.107874, 0.159630, 0.271726, 0.494432, 0.938446", \
                            "0.073163, 0.117088, 0.170856, 0.248463, 0.359316, 0.581760, 1.025690", \
                            "0.093719, 0.176057, 0.274221, 0.401086, 0.536751, 0.757402, 1.200690", \
                            "0.123782, 0.276244, 0.447098, 0.650379, 0.861163, 1.110810, 1.551310");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.012833, 0.027734, 0.063262, 0.138654, 0.258707, 0.476059, 0.910425", \
                            "0.016315, 0.028898, 0.062944, 0.138451, 0.258705, 0.476056, 0.910423", \
                            "0.027766, 0.039100, 0.068178, 0.137923, 0.258686, 0.476060, 0.910425", \
                            "0.050304, 0.068370, 0.090739, 0.144512, 0.258583, 0.476060, 0.910424", \
                            "0.095110, 0.126887, 0.151503, 0.174457, 0.257780, 0.476055, 0.910424", \
                            "0.183781, 0.239238, 0.268007, 0.260241, 0.282147, 0.476006, 0.910425", \
                            "0.357357, 0.443433, 0.469012, 0.424842, 0.393275, 0.500123, 0.910423");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.168982, 0.203751, 0.249282, 0.338945, 0.515905, 0.866869, 1.565810", \
                            "0.179248, 0.214256, 0.260134, 0.350420, 0.528217, 0.880004, 1.579520", \
                            "0.200408, 0.235470, 0.281483, 0.372071, 0.550424, 0.902918, 1.603060", \
                            "0.243644, 0.278486, 0.324316, 0.414764, 0.593158, 0.945904, 1.646380", \
                            "0.330816, 0.365102, 0.410387, 0.500145, 0.677894, 1.030250, 1.730590", \
                            "0.504335, 0.539370, 0.583513, 0.671682, 0.847714, 1.198630, 1.898000", \
                            "0.794084, 0.847869, 0.910412, 1.015150, 1.189760, 1.536710, 2.233160");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.062489, 0.085927, 0.116979, 0.178778, 0.301938, 0.547639, 1.038280", \
                            "0.062505, 0.085933, 0.116970, 0.178760, 0.301904, 0.547574, 1.038160", \
                            "0.062486, 0.085936, 0.116960, 0.178745, 0.301891, 0.547546, 1.038100", \
                            "0.062477, 0.085925, 0.116950, 0.178734, 0.301876, 0.547529, 1.038080", \
                            "0.062469, 0.085889, 0.116938, 0.178720, 0.301866, 0.547517, 1.038060", \
                            "0.073107, 0.090516, 0.117587, 0.178717, 0.301853, 0.547504, 1.038050", \
                            "0.119751, 0.143082, 0.167812, 0.206316, 0.303587, 0.547492, 1.038030");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.051875, 0.071929, 0.099749, 0.155459, 0.266538, 0.488413, 0.931956", \
                            "0.060672, 0.080817, 0.108746, 0.164547, 0.275690, 0.497604, 0.941173", \
                            "0.079655, 0.100076, 0.128178, 0.184163, 0.295452, 0.517458, 0.961082", \
                            "0.118361, 0.142541, 0.171169, 0.227556, 0.339180, 0.561416, 1.005180", \
                            "0.185432, 0.223170, 0.259529, 0.317744, 0.430028, 0.652737, 1.096800", \
                            "0.291173, 0.358176, 0.416211, 0.494537, 0.611891, 0.835699, 1.280450", \
                            "0.448906, 0.569593, 0.671592, 0.800935, 0.964082, 1.199640, 1.646390");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.042628, 0.066029, 0.095030, 0.150053, 0.258789, 0.476056, 0.910425", \
                            "0.042530, 0.066047, 0.095053, 0.150050, 0.258794, 0.476057, 0.910425", \
                            "0.043890, 0.066167, 0.095057, 0.150047, 0.258796, 0.476055, 0.910424", \
                            "0.055636, 0.071774, 0.095939, 0.150056, 0.258796, 0.476060, 0.910425", \
                            "0.091495, 0.098336, 0.109472, 0.151774, 0.258792, 0.476060, 0.910424", \
                            "0.169051, 0.164733, 0.160768, 0.177377, 0.261552, 0.476060, 0.910425", \
                            "0.318614, 0.297685, 0.275445, 0.269831, 0.310683, 0.480807, 0.910425");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00935065, 0.00893346, 0.00827927, 0.00677382, 0.00342506, -0.00365514, -0.0181379", \
                            "0.00925585, 0.00880436, 0.0081383, 0.00664869, 0.00336852, -0.0036233, -0.0180353", \
                            "0.00928585, 0.00879735, 0.00810604, 0.00661139, 0.00336073, -0.00357367, -0.0179274", \
                            "0.00948915, 0.00895851, 0.00822744, 0.00669283, 0.00342273, -0.00349798, -0.0178213", \
                            "0.00995043, 0.0093589, 0.00856673, 0.00695004, 0.00360219, -0.00336605, -0.0177045", \
                            "0.0107477, 0.0100802, 0.00920806, 0.00747563, 0.00398881, -0.00310291, -0.0175212", \
                            "0.0118651, 0.0111265, 0.0101753, 0.00831871, 0.00466341, -0.00261658, -0.0171944");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-3.93708e-05, -2.30381e-06, 2.0895e-05, 3.87762e-05, 4.56936e-05, 4.49591e-05, 3.88881e-05", \
                            "-0.000115892, -6.03526e-05, -2.14885e-05, 1.21149e-05, 2.99485e-05, 3.57377e-05, 3.3983e-05", \
                            "-0.000223375, -0.00014869, -9.11623e-05, -3.66616e-05, 9.44768e-07, 2.04653e-05, 2.52636e-05", \
                            "-0.000338248, -0.000258796, -0.000188937, -0.000110426, -4.73787e-05, -7.30098e-06, 1.04806e-05", \
                            "-0.000403256, -0.000348669, -0.000286988, -0.0002036, -0.00011768, -5.25588e-05, -1.50114e-05", \
                            "-0.000339517, -0.000335455, -0.000314303, -0.000264504, -0.000188299, -0.000109306, -5.13285e-05", \
                            "-3.07179e-05, -9.83811e-05, -0.000143916, -0.000177639, -0.0001769, -0.000137216, -8.40339e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0156847, 0.0151007, 0.0142865, 0.0125903, 0.00907855, 0.00190282, -0.0126016", \
                            "0.0156877, 0.0151257, 0.0143419, 0.0127013, 0.00926303, 0.00215696, -0.0123047", \
                            "0.0157375, 0.0151808, 0.014409, 0.0127961, 0.00940753, 0.00236248, -0.0120491", \
                            "0.0159132, 0.0153403, 0.0145567, 0.0129343, 0.00955036, 0.00252727, -0.0118566", \
                            "0.0162758, 0.0156685, 0.0148479, 0.0131773, 0.00974622, 0.00269379, -0.0117002", \
                            "0.0168726, 0.0162206, 0.01535, 0.0136034, 0.0100789, 0.00294006, -0.0115151", \
                            "0.0176861, 0.0169912, 0.0160731, 0.0142459, 0.0106081, 0.00333648, -0.0112331");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000117316, 0.000132269, 0.000139509, 0.000143012, 0.00014146, 0.000136775, 0.000128191", \
                            "7.78562e-05, 0.000101863, 0.00011826, 0.000129193, 0.000133252, 0.000132033, 0.000125463", \
                            "1.35354e-05, 5.22676e-05, 7.9423e-05, 0.000103242, 0.000117416, 0.000123194, 0.000120697", \
                            "-7.43292e-05, -2.45304e-05, 1.5382e-05, 5.65204e-05, 8.8003e-05, 0.000106134, 0.000111439", \
                            "-0.000161006, -0.000113803, -6.83165e-05, -1.30303e-05, 3.85897e-05, 7.57633e-05, 9.43399e-05", \
                            "-0.000223547, -0.000188109, -0.000151113, -9.71636e-05, -3.31799e-05, 2.48552e-05, 6.36275e-05", \
                            "-0.000233111, -0.000215786, -0.000194619, -0.000159047, -0.00010605, -4.1767e-05, 1.58966e-05");
                }
            }
        }
    }
}
