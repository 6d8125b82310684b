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
        area : 16.8912;
        cell_leakage_power : 0.305138;
        leakage_power () {
            when : "!A";
            value : 0.331704;
        }
        leakage_power () {
            when : "A";
            value : 0.278571;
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
            capacitance : 0.002292;
            rise_capacitance : 0.002202;
            fall_capacitance : 0.002383;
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
                    values ("0.073484, 0.112118, 0.162220, 0.261041, 0.457364, 0.849029, 1.631760", \
                            "0.082797, 0.121317, 0.171555, 0.270670, 0.467303, 0.859244, 1.642120", \
                            "0.103031, 0.141097, 0.191280, 0.290578, 0.487543, 0.879759, 1.662840", \
                            "0.145481, 0.182539, 0.232217, 0.331253, 0.528276, 0.920714, 1.704020", \
                            "0.225119, 0.268156, 0.316346, 0.414173, 0.610480, 1.002640, 1.785910", \
                            "0.352702, 0.417836, 0.483256, 0.583329, 0.776952, 1.167440, 1.949790", \
                            "0.557065, 0.655411, 0.755191, 0.904017, 1.115330, 1.500190, 2.279080");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.035257, 0.060004, 0.093088, 0.159268, 0.291693, 0.556609, 1.086490", \
                            "0.035211, 0.060022, 0.093084, 0.159265, 0.291691, 0.556612, 1.086490", \
                            "0.035231, 0.060004, 0.093079, 0.159268, 0.291691, 0.556612, 1.086490", \
                            "0.036055, 0.059982, 0.093081, 0.159265, 0.291693, 0.556613, 1.086490", \
                            "0.053532, 0.065719, 0.093047, 0.159265, 0.291693, 0.556612, 1.086490", \
                            "0.086688, 0.103195, 0.119359, 0.162119, 0.291685, 0.556611, 1.086490", \
                            "0.142851, 0.169187, 0.194125, 0.230014, 0.304013, 0.556611, 1.086490");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.029491, 0.043690, 0.067690, 0.144569, 0.342762, 0.737700, 1.523560", \
                            "0.036617, 0.050719, 0.074708, 0.151570, 0.349965, 0.745006, 1.530930", \
                            "0.048226, 0.066661, 0.090476, 0.167214, 0.365890, 0.761143, 1.547170", \
                            "0.061191, 0.091922, 0.126506, 0.203599, 0.402644, 0.798182, 1.584380", \
                            "0.073102, 0.126037, 0.187674, 0.288686, 0.487574, 0.883398, 1.669830", \
                            "0.078249, 0.172223, 0.285754, 0.464673, 0.671834, 1.067410, 1.853910", \
                            "0.071298, 0.241534, 0.452992, 0.764979, 1.051280, 1.444280, 2.229990");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.016896, 0.037074, 0.083973, 0.215437, 0.441591, 0.843083, 1.642810", \
                            "0.017436, 0.036719, 0.083569, 0.215228, 0.441588, 0.843084, 1.642810", \
                            "0.026318, 0.040407, 0.083163, 0.214925, 0.441582, 0.843083, 1.642810", \
                            "0.044340, 0.063061, 0.096126, 0.215021, 0.441592, 0.843084, 1.642810", \
                            "0.078142, 0.112658, 0.152384, 0.237897, 0.441460, 0.843084, 1.642810", \
                            "0.142975, 0.210390, 0.282892, 0.325607, 0.445313, 0.843080, 1.642810", \
                            "0.270758, 0.403579, 0.526972, 0.541382, 0.515159, 0.842828, 1.642810");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00546549, 0.00501867, 0.00431997, 0.00282275, -0.000262666, -0.00650729, -0.0190464", \
                            "0.00538394, 0.00493259, 0.00425107, 0.00278278, -0.000274916, -0.00649686, -0.0190248", \
                            "0.00534824, 0.00487253, 0.00419183, 0.00274316, -0.000284477, -0.00648104, -0.0189906", \
                            "0.00539684, 0.004884, 0.00418317, 0.00273088, -0.000280377, -0.00645282, -0.0189403", \
                            "0.00557929, 0.005018, 0.0042794, 0.00279163, -0.000237979, -0.00640988, -0.0188882", \
                            "0.00596894, 0.00535112, 0.00455741, 0.00300297, -9.16213e-05, -0.00630853, -0.0188091", \
                            "0.0066344, 0.00595691, 0.00510227, 0.00345805, 0.000255273, -0.00606441, -0.0186438");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.000331736, -0.000314036, -0.000296743, -0.000288588, -0.000293362, -0.000308788, -0.000328446", \
                            "-0.000404252, -0.000365175, -0.000332042, -0.000309458, -0.000305709, -0.000314621, -0.000331676", \
                            "-0.000489735, -0.000439372, -0.000388746, -0.000346431, -0.000326321, -0.000326694, -0.000337707", \
                            "-0.000564814, -0.00052472, -0.000464875, -0.000403488, -0.000362078, -0.000346589, -0.000348881", \
                            "-0.000591189, -0.000582923, -0.000538625, -0.000473881, -0.000414827, -0.000379401, -0.000367084", \
                            "-0.000507382, -0.000550733, -0.000546862, -0.000516108, -0.000465863, -0.000419706, -0.000392431", \
                            "-0.000209901, -0.000329354, -0.000390462, -0.00043612, -0.000450453, -0.00043597, -0.000412744");
                }
            }
        }
    }
    cell (tl_nand2_1) {
        area : 24.3984;
        cell_leakage_power : 0.505996;
        leakage_power () {
            when : "!A&!B";
            value : 0.252754;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.68186;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.547405;
        }
        leakage_power () {
            when : "A&B";
            value : 0.541964;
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
            capacitance : 0.002484;
            rise_capacitance : 0.002375;
            fall_capacitance : 0.002592;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.002380;
            rise_capacitance : 0.002276;
            fall_capacitance : 0.002484;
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
                    values ("0.083530, 0.121801, 0.171544, 0.269481, 0.463683, 0.850802, 1.624160", \
                            "0.092303, 0.130474, 0.180388, 0.278720, 0.473360, 0.860841, 1.634420", \
                            "0.112163, 0.149825, 0.199601, 0.298116, 0.493215, 0.881137, 1.655050", \
                            "0.154261, 0.191031, 0.240255, 0.338411, 0.533560, 0.921801, 1.696050", \
                            "0.236969, 0.276484, 0.324335, 0.421227, 0.615577, 1.003550, 1.777860", \
                            "0.372161, 0.431737, 0.493397, 0.590819, 0.782436, 1.168640, 1.942020", \
                            "0.592009, 0.680797, 0.773920, 0.916147, 1.122200, 1.502660, 2.272350");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.040717, 0.065395, 0.098367, 0.164293, 0.296184, 0.560010, 1.087680", \
                            "0.040703, 0.065389, 0.098365, 0.164287, 0.296188, 0.560012, 1.087680", \
                            "0.040719, 0.065408, 0.098369, 0.164294, 0.296189, 0.560012, 1.087680", \
                            "0.040802, 0.065411, 0.098348, 0.164293, 0.296185, 0.560010, 1.087680", \
                            "0.055874, 0.069316, 0.098364, 0.164286, 0.296189, 0.560012, 1.087680", \
                            "0.089677, 0.105366, 0.121084, 0.166429, 0.296184, 0.560011, 1.087680", \
                            "0.145849, 0.170779, 0.195299, 0.231195, 0.307417, 0.560009, 1.087680");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.032492, 0.046469, 0.068815, 0.132288, 0.322655, 0.753813, 1.620160", \
                            "0.038836, 0.052712, 0.075023, 0.138358, 0.328895, 0.760200, 1.626610", \
                            "0.049748, 0.066717, 0.088671, 0.151529, 0.342389, 0.773960, 1.640490", \
                            "0.060622, 0.087422, 0.118228, 0.181221, 0.372715, 0.804740, 1.671420", \
                            "0.066585, 0.110234, 0.160729, 0.250166, 0.442569, 0.875169, 1.741950", \
                            "0.056670, 0.129348, 0.215234, 0.368669, 0.599846, 1.031590, 1.897820", \
                            "0.012773, 0.136058, 0.286738, 0.559920, 0.922203, 1.362120, 2.225540");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.020240, 0.039022, 0.075861, 0.190407, 0.447815, 0.895263, 1.739760", \
                            "0.020386, 0.038637, 0.075435, 0.190105, 0.447847, 0.895275, 1.739760", \
                            "0.028242, 0.041569, 0.074767, 0.189469, 0.448042, 0.895315, 1.739760", \
                            "0.045267, 0.061462, 0.086533, 0.189883, 0.448738, 0.895446, 1.739760", \
                            "0.075894, 0.102265, 0.135973, 0.218192, 0.449911, 0.895771, 1.739770", \
                            "0.131439, 0.178325, 0.237638, 0.327365, 0.481962, 0.896088, 1.739770", \
                            "0.235870, 0.323937, 0.435504, 0.571859, 0.618011, 0.899765, 1.739760");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.107749, 0.145347, 0.194669, 0.292352, 0.486537, 0.873737, 1.647070", \
                            "0.117085, 0.154884, 0.204442, 0.302444, 0.496906, 0.884343, 1.657810", \
                            "0.137004, 0.174789, 0.224487, 0.322772, 0.517670, 0.905460, 1.679190", \
                            "0.178519, 0.215962, 0.265468, 0.363754, 0.558895, 0.947060, 1.721110", \
                            "0.264051, 0.300533, 0.349232, 0.446747, 0.641430, 1.029520, 1.803710", \
                            "0.413300, 0.464722, 0.520192, 0.615819, 0.808334, 1.194970, 1.968390", \
                            "0.652816, 0.730586, 0.814893, 0.947469, 1.147320, 1.528850, 2.298880");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.045983, 0.070728, 0.103729, 0.169768, 0.301814, 0.565821, 1.093620", \
                            "0.045981, 0.070732, 0.103723, 0.169769, 0.301816, 0.565822, 1.093610", \
                            "0.046000, 0.070739, 0.103738, 0.169767, 0.301816, 0.565821, 1.093610", \
                            "0.045974, 0.070723, 0.103738, 0.169769, 0.301816, 0.565821, 1.093610", \
                            "0.050352, 0.070935, 0.103719, 0.169765, 0.301816, 0.565820, 1.093610", \
                            "0.079697, 0.097128, 0.115884, 0.169987, 0.301807, 0.565818, 1.093610", \
                            "0.129782, 0.157449, 0.184228, 0.222833, 0.308564, 0.565818, 1.093610");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.044258, 0.061567, 0.089661, 0.166612, 0.367397, 0.799384, 1.665240", \
                            "0.049919, 0.067287, 0.095391, 0.172359, 0.373316, 0.805397, 1.671290", \
                            "0.060876, 0.079248, 0.107303, 0.184274, 0.385666, 0.817996, 1.684000", \
                            "0.076632, 0.101847, 0.134304, 0.211530, 0.414085, 0.847005, 1.713290", \
                            "0.093672, 0.134958, 0.183884, 0.276825, 0.482260, 0.916578, 1.783490", \
                            "0.100998, 0.173448, 0.259638, 0.410118, 0.639278, 1.076130, 1.944330", \
                            "0.077537, 0.207552, 0.366212, 0.641167, 0.968620, 1.414640, 2.285080");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.025508, 0.049411, 0.094795, 0.214767, 0.458923, 0.896323, 1.739770", \
                            "0.025343, 0.049094, 0.094480, 0.214674, 0.458966, 0.896330, 1.739770", \
                            "0.028263, 0.049581, 0.093816, 0.214477, 0.459131, 0.896351, 1.739770", \
                            "0.039574, 0.060150, 0.098611, 0.214425, 0.459723, 0.896422, 1.739770", \
                            "0.065878, 0.092610, 0.131315, 0.229990, 0.461327, 0.896615, 1.739770", \
                            "0.117526, 0.164157, 0.221416, 0.306958, 0.475959, 0.896861, 1.739770", \
                            "0.218315, 0.306921, 0.413139, 0.510754, 0.561476, 0.897313, 1.739770");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0060942, 0.00564206, 0.00493591, 0.00339797, 0.000197489, -0.00630552, -0.0193855", \
                            "0.00596978, 0.00551104, 0.00482335, 0.00332414, 0.000161469, -0.0063104, -0.0193693", \
                            "0.00590715, 0.00541673, 0.00472105, 0.00324112, 0.000119848, -0.00631315, -0.0193442", \
                            "0.0059425, 0.0054096, 0.0046865, 0.00319262, 8.68261e-05, -0.00631395, -0.0193137", \
                            "0.00613279, 0.00554951, 0.00478089, 0.00323944, 0.000105023, -0.00629521, -0.0192778", \
                            "0.00658597, 0.00593975, 0.00510935, 0.00348859, 0.000272997, -0.00618538, -0.0191954", \
                            "0.00742968, 0.00671255, 0.00581016, 0.00408212, 0.000732424, -0.00585987, -0.0189764");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000157914, 0.00012144, 0.000117678, 0.000119741, 0.00011244, 9.38846e-05, 6.85428e-05", \
                            "9.49583e-05, 7.71851e-05, 8.50284e-05, 0.000100348, 0.000102352, 8.89459e-05, 6.54624e-05", \
                            "1.52237e-05, 8.19253e-06, 3.31916e-05, 6.41925e-05, 8.05605e-05, 7.66169e-05, 5.97339e-05", \
                            "-5.69588e-05, -6.94638e-05, -3.70391e-05, 1.21947e-05, 4.7959e-05, 5.78793e-05, 4.85851e-05", \
                            "-7.99222e-05, -0.000120228, -9.89351e-05, -4.69139e-05, 2.77201e-06, 3.00336e-05, 3.34561e-05", \
                            "2.74433e-05, -6.23087e-05, -8.26136e-05, -6.73806e-05, -3.11405e-05, 1.5221e-06, 1.53917e-05", \
                            "0.000409274, 0.000233416, 0.000141249, 7.00904e-05, 3.04152e-05, 1.92062e-05, 1.75538e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00839356, 0.00783987, 0.0070651, 0.00547228, 0.00223751, -0.00427793, -0.017356", \
                            "0.00832683, 0.00779194, 0.0070388, 0.00547496, 0.00226449, -0.00423097, -0.0172984", \
                            "0.0082821, 0.00775023, 0.00701176, 0.00547385, 0.00230172, -0.00416278, -0.0172084", \
                            "0.00830684, 0.00775986, 0.00701655, 0.0054898, 0.00234611, -0.0040824, -0.0170969", \
                            "0.00846617, 0.00788717, 0.00711667, 0.00556507, 0.002414, -0.00400136, -0.0169926", \
                            "0.00887144, 0.0082467, 0.00742993, 0.0058175, 0.00260361, -0.00385495, -0.0168651", \
                            "0.00964153, 0.00896592, 0.00809175, 0.00638896, 0.00305753, -0.00352127, -0.0166263");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("4.3569e-05, 3.3263e-05, 3.38084e-05, 3.36348e-05, 2.39075e-05, 3.82996e-06, -2.2694e-05", \
                            "-4.59056e-06, -1.35486e-07, 1.07188e-05, 1.95569e-05, 1.59797e-05, -3.89809e-07, -2.45354e-05", \
                            "-7.38574e-05, -5.44939e-05, -2.90228e-05, -7.20257e-06, 4.92017e-07, -7.81067e-06, -2.92257e-05", \
                            "-0.000157237, -0.000132736, -9.46685e-05, -5.34288e-05, -2.7947e-05, -2.40672e-05, -3.72639e-05", \
                            "-0.000225169, -0.000210283, -0.000172186, -0.000118496, -7.35177e-05, -5.14776e-05, -5.18623e-05", \
                            "-0.000228552, -0.000239657, -0.000219934, -0.000178897, -0.000128726, -9.03817e-05, -7.46475e-05", \
                            "-6.15173e-05, -0.000131408, -0.000156074, -0.000161251, -0.000145206, -0.000118138, -9.72951e-05");
                }
            }
        }
    }
    cell (tl_xor2_1) {
        area : 50.6736;
        cell_leakage_power : 0.729943;
        leakage_power () {
            when : "!A&!B";
            value : 0.754093;
        }
        leakage_power () {
            when : "!A&B";
            value : 1.07688;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.734482;
        }
        leakage_power () {
            when : "A&B";
            value : 0.354315;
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
            capacitance : 0.004364;
            rise_capacitance : 0.004173;
            fall_capacitance : 0.004555;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.004944;
            rise_capacitance : 0.004829;
            fall_capacitance : 0.005059;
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
                    values ("0.391810, 0.456720, 0.540489, 0.702467, 1.014790, 1.616580, 2.775530", \
                            "0.398542, 0.463488, 0.547262, 0.709277, 1.021620, 1.623420, 2.782360", \
                            "0.414258, 0.479186, 0.562965, 0.725021, 1.037450, 1.639340, 2.798320", \
                            "0.450987, 0.515871, 0.599650, 0.761808, 1.074530, 1.676760, 2.835960", \
                            "0.534554, 0.599448, 0.683365, 0.845920, 1.159280, 1.762180, 2.921840", \
                            "0.706952, 0.771767, 0.855689, 1.018400, 1.332140, 1.935560, 3.095650", \
                            "1.018850, 1.083690, 1.167470, 1.329720, 1.643150, 2.246570, 3.406960");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.111426, 0.149438, 0.198579, 0.293771, 0.477280, 0.830108, 1.508670", \
                            "0.111412, 0.149410, 0.198572, 0.293767, 0.477275, 0.830106, 1.508670", \
                            "0.111414, 0.149426, 0.198575, 0.293770, 0.477281, 0.830105, 1.508660", \
                            "0.111400, 0.149420, 0.198593, 0.293782, 0.477286, 0.830092, 1.508630", \
                            "0.111466, 0.149486, 0.198635, 0.293825, 0.477296, 0.830052, 1.508550", \
                            "0.111983, 0.149930, 0.199018, 0.294125, 0.477510, 0.830184, 1.508600", \
                            "0.112723, 0.151258, 0.200959, 0.295758, 0.478761, 0.831154, 1.509360");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.449890, 0.478606, 0.514254, 0.583719, 0.704150, 0.912866, 1.331750", \
                            "0.459124, 0.487820, 0.523487, 0.593039, 0.713531, 0.922297, 1.341180", \
                            "0.480017, 0.508626, 0.544269, 0.613795, 0.734360, 0.943176, 1.362050", \
                            "0.522304, 0.550809, 0.586338, 0.655823, 0.776400, 0.985290, 1.404150", \
                            "0.603867, 0.632304, 0.667731, 0.737078, 0.857700, 1.066780, 1.485760", \
                            "0.765195, 0.793464, 0.828666, 0.897733, 1.018530, 1.228160, 1.647720", \
                            "1.085620, 1.114410, 1.149760, 1.218920, 1.340620, 1.551480, 1.972460");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.070790, 0.091251, 0.122161, 0.180297, 0.272855, 0.473325, 0.923019", \
                            "0.070793, 0.091252, 0.122158, 0.180285, 0.272833, 0.473319, 0.923026", \
                            "0.070785, 0.091249, 0.122153, 0.180260, 0.272782, 0.473303, 0.923031", \
                            "0.070764, 0.091229, 0.122130, 0.180215, 0.272701, 0.473268, 0.923033", \
                            "0.070761, 0.091225, 0.122112, 0.180181, 0.272635, 0.473237, 0.923047", \
                            "0.070793, 0.091241, 0.122088, 0.180253, 0.272757, 0.473247, 0.923090", \
                            "0.073718, 0.093403, 0.123433, 0.181418, 0.273787, 0.473732, 0.923382");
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
                    values ("0.159111, 0.198795, 0.250399, 0.351685, 0.551897, 0.950272, 1.745270", \
                            "0.167677, 0.207530, 0.259445, 0.361297, 0.562121, 0.961003, 1.756310", \
                            "0.187612, 0.227355, 0.279367, 0.381620, 0.583111, 0.982666, 1.778480", \
                            "0.229921, 0.269461, 0.321439, 0.423843, 0.625817, 1.026040, 1.822470", \
                            "0.315824, 0.355190, 0.407012, 0.509353, 0.711544, 1.112260, 1.909250", \
                            "0.480544, 0.526818, 0.579564, 0.681629, 0.883634, 1.284490, 2.081800", \
                            "0.754357, 0.823669, 0.900994, 1.025930, 1.230260, 1.630430, 2.427400");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.069184, 0.092876, 0.124234, 0.186503, 0.310288, 0.557557, 1.051360", \
                            "0.069190, 0.092882, 0.124227, 0.186513, 0.310293, 0.557564, 1.051360", \
                            "0.069202, 0.092889, 0.124239, 0.186517, 0.310299, 0.557569, 1.051370", \
                            "0.069214, 0.092880, 0.124244, 0.186531, 0.310312, 0.557575, 1.051380", \
                            "0.069706, 0.092938, 0.124273, 0.186556, 0.310325, 0.557584, 1.051390", \
                            "0.092615, 0.103986, 0.126756, 0.186558, 0.310323, 0.557579, 1.051360", \
                            "0.151718, 0.163385, 0.179170, 0.210820, 0.310528, 0.557557, 1.051360");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.064841, 0.085422, 0.117032, 0.191248, 0.352925, 0.701446, 1.447030", \
                            "0.070805, 0.091298, 0.122812, 0.197013, 0.358811, 0.707477, 1.453140", \
                            "0.084243, 0.104405, 0.135702, 0.209954, 0.372209, 0.721378, 1.467340", \
                            "0.114711, 0.135458, 0.165233, 0.239283, 0.402674, 0.753298, 1.500160", \
                            "0.158075, 0.191096, 0.231843, 0.306837, 0.472352, 0.826391, 1.575370", \
                            "0.212681, 0.267645, 0.335312, 0.450342, 0.626122, 0.985800, 1.738080", \
                            "0.277152, 0.371123, 0.487347, 0.682011, 0.944707, 1.317210, 2.071080");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.059536, 0.090592, 0.137868, 0.234470, 0.424597, 0.815610, 1.592220", \
                            "0.058824, 0.089957, 0.137386, 0.234313, 0.424750, 0.815810, 1.592370", \
                            "0.056979, 0.088115, 0.136414, 0.234210, 0.425330, 0.816407, 1.592670", \
                            "0.067734, 0.092632, 0.136351, 0.233964, 0.427225, 0.818252, 1.593420", \
                            "0.111063, 0.133732, 0.164873, 0.245087, 0.432097, 0.823182, 1.595330", \
                            "0.194343, 0.230813, 0.268772, 0.320096, 0.456049, 0.832630, 1.598840", \
                            "0.352543, 0.416093, 0.477205, 0.535010, 0.582123, 0.852048, 1.602650");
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
                    values ("0.311146, 0.378999, 0.466117, 0.633892, 0.956209, 1.575600, 2.766260", \
                            "0.318353, 0.386227, 0.473369, 0.641200, 0.963536, 1.582920, 2.773490", \
                            "0.334154, 0.402059, 0.489256, 0.657208, 0.979737, 1.599250, 2.789810", \
                            "0.370545, 0.438459, 0.525764, 0.694042, 1.017110, 1.637120, 2.827970", \
                            "0.452667, 0.520377, 0.607660, 0.776182, 1.099840, 1.720540, 2.911920", \
                            "0.613917, 0.680657, 0.767272, 0.935244, 1.258770, 1.879800, 3.071740", \
                            "0.901741, 0.966915, 1.051860, 1.218350, 1.540590, 2.161080, 3.353300");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.105338, 0.143941, 0.194175, 0.291715, 0.480063, 0.842341, 1.539270", \
                            "0.105319, 0.143935, 0.194157, 0.291711, 0.480059, 0.842339, 1.539270", \
                            "0.105288, 0.143916, 0.194150, 0.291697, 0.480042, 0.842318, 1.539240", \
                            "0.105265, 0.143899, 0.194137, 0.291679, 0.480000, 0.842249, 1.539160", \
                            "0.105419, 0.144036, 0.194249, 0.291766, 0.480040, 0.842244, 1.539120", \
                            "0.107025, 0.145230, 0.195251, 0.292569, 0.480683, 0.842763, 1.539550", \
                            "0.116480, 0.150578, 0.199435, 0.296022, 0.483147, 0.844691, 1.541160");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.400479, 0.428678, 0.463325, 0.531145, 0.652533, 0.861178, 1.279070", \
                            "0.405573, 0.433793, 0.468414, 0.536240, 0.657738, 0.866455, 1.284420", \
                            "0.420444, 0.448567, 0.483139, 0.550911, 0.672454, 0.881203, 1.299200", \
                            "0.455186, 0.483180, 0.517640, 0.585281, 0.706802, 0.915572, 1.333590", \
                            "0.528817, 0.556683, 0.590987, 0.658390, 0.779925, 0.988825, 1.406960", \
                            "0.680180, 0.707823, 0.741856, 0.808952, 0.930808, 1.140270, 1.558970", \
                            "0.976143, 1.007400, 1.044330, 1.114180, 1.238480, 1.449840, 1.870270");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.070190, 0.089693, 0.119436, 0.179175, 0.273230, 0.471156, 0.920206", \
                            "0.070141, 0.089619, 0.119307, 0.179102, 0.273227, 0.471136, 0.920285", \
                            "0.070116, 0.089554, 0.119207, 0.179005, 0.273167, 0.471077, 0.920335", \
                            "0.070064, 0.089485, 0.119097, 0.178878, 0.273039, 0.470963, 0.920333", \
                            "0.070018, 0.089418, 0.118970, 0.178739, 0.272907, 0.470812, 0.920305", \
                            "0.070088, 0.089438, 0.118859, 0.178727, 0.273048, 0.470761, 0.920336", \
                            "0.082634, 0.101073, 0.128481, 0.185404, 0.276954, 0.472803, 0.921562");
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
                    values ("0.188445, 0.227090, 0.277635, 0.377323, 0.574778, 0.967751, 1.752140", \
                            "0.198006, 0.236882, 0.287705, 0.387798, 0.585677, 0.978951, 1.763550", \
                            "0.218664, 0.257705, 0.308770, 0.409302, 0.607756, 1.001560, 1.786550", \
                            "0.261344, 0.300417, 0.351620, 0.452485, 0.651518, 1.045980, 1.831510", \
                            "0.347400, 0.386399, 0.437592, 0.538577, 0.737956, 1.132980, 1.919070", \
                            "0.519174, 0.559576, 0.610574, 0.711327, 0.910605, 1.305820, 2.092260", \
                            "0.813947, 0.874373, 0.943693, 1.058860, 1.257890, 1.652390, 2.438440");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.074789, 0.097898, 0.128534, 0.189522, 0.310857, 0.553097, 1.037140", \
                            "0.074827, 0.097913, 0.128552, 0.189536, 0.310866, 0.553104, 1.037140", \
                            "0.074815, 0.097928, 0.128571, 0.189553, 0.310884, 0.553117, 1.037160", \
                            "0.074868, 0.097961, 0.128592, 0.189575, 0.310909, 0.553125, 1.037170", \
                            "0.074891, 0.097982, 0.128613, 0.189597, 0.310922, 0.553125, 1.037170", \
                            "0.085043, 0.101432, 0.128855, 0.189571, 0.310885, 0.553090, 1.037140", \
                            "0.137196, 0.151756, 0.169607, 0.204988, 0.310739, 0.552978, 1.037030");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.089709, 0.114908, 0.151854, 0.230986, 0.397051, 0.751182, 1.499840", \
                            "0.095325, 0.120484, 0.157420, 0.236636, 0.402825, 0.757081, 1.505810", \
                            "0.106947, 0.132076, 0.169060, 0.248552, 0.415133, 0.769816, 1.518780", \
                            "0.134331, 0.158932, 0.195946, 0.276171, 0.443964, 0.799935, 1.549700", \
                            "0.184783, 0.217679, 0.259895, 0.341856, 0.512828, 0.872401, 1.624360", \
                            "0.261491, 0.315635, 0.380465, 0.487989, 0.667966, 1.034890, 1.791200", \
                            "0.361280, 0.457636, 0.572736, 0.751995, 0.992199, 1.372910, 2.135170");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.077154, 0.111734, 0.159024, 0.252362, 0.439716, 0.828890, 1.599460", \
                            "0.076759, 0.111397, 0.158804, 0.252361, 0.439833, 0.828997, 1.599510", \
                            "0.075540, 0.110631, 0.158474, 0.252509, 0.440263, 0.829380, 1.599650", \
                            "0.078695, 0.111348, 0.157911, 0.253197, 0.441778, 0.830715, 1.600150", \
                            "0.107145, 0.134159, 0.173331, 0.258853, 0.446234, 0.834617, 1.601600", \
                            "0.182915, 0.214779, 0.248459, 0.306517, 0.460654, 0.842548, 1.604460", \
                            "0.340008, 0.391967, 0.433912, 0.470880, 0.540561, 0.854756, 1.607820");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00984573, 0.00926938, 0.00850104, 0.00696, 0.00391681, -0.00211395, -0.0143513", \
                            "0.00981347, 0.00923821, 0.00847005, 0.00692974, 0.00388889, -0.00214169, -0.014373", \
                            "0.00977114, 0.00919532, 0.00842554, 0.00688865, 0.00385032, -0.00217216, -0.0143928", \
                            "0.00970084, 0.0091227, 0.00835272, 0.00681943, 0.0037964, -0.00220484, -0.0143983", \
                            "0.0095754, 0.00899958, 0.00823696, 0.00672275, 0.0037332, -0.0022261, -0.0143679", \
                            "0.0095692, 0.00899195, 0.00823135, 0.00672649, 0.0037562, -0.0021689, -0.0142459", \
                            "0.00987288, 0.00927953, 0.00850469, 0.00698112, 0.00399301, -0.00192831, -0.0139263");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.017614, 0.0176045, 0.0176891, 0.0178613, 0.0180404, 0.0181261, 0.018122", \
                            "0.0175688, 0.0175585, 0.0176442, 0.0178189, 0.0180032, 0.0180917, 0.0180859", \
                            "0.0175321, 0.0175195, 0.0176049, 0.0177811, 0.0179729, 0.0180668, 0.0180598", \
                            "0.0175192, 0.0175033, 0.0175855, 0.0177626, 0.0179628, 0.0180685, 0.0180619", \
                            "0.0175148, 0.0174972, 0.0175759, 0.0177481, 0.0179577, 0.0180875, 0.0180944", \
                            "0.0175432, 0.0175154, 0.017579, 0.017732, 0.0179459, 0.0181239, 0.0181813", \
                            "0.0177263, 0.0176796, 0.0177235, 0.017856, 0.0180765, 0.0183211, 0.0184763");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0134252, 0.0130077, 0.0123753, 0.011009, 0.00815599, 0.00234799, -0.00938033", \
                            "0.0132862, 0.0128775, 0.01227, 0.0109461, 0.0081385, 0.00236723, -0.00933895", \
                            "0.0131835, 0.0127691, 0.0121701, 0.0108766, 0.00811812, 0.00239598, -0.0092724", \
                            "0.0131214, 0.012693, 0.0120882, 0.010805, 0.00808184, 0.00240884, -0.00921489", \
                            "0.013096, 0.0126525, 0.0120369, 0.0107496, 0.00804187, 0.00240541, -0.00917368", \
                            "0.0131545, 0.012684, 0.0120461, 0.0107361, 0.00801629, 0.00239243, -0.00915427", \
                            "0.0135732, 0.0130373, 0.0123376, 0.0109468, 0.00815053, 0.00247303, -0.00909203");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00185167, 0.00185022, 0.00185051, 0.0018586, 0.00188244, 0.00191797, 0.00196781", \
                            "0.00176026, 0.00176272, 0.00176672, 0.00177859, 0.00180282, 0.00184085, 0.00188961", \
                            "0.00164563, 0.00165667, 0.00166901, 0.00168913, 0.00172249, 0.00176361, 0.00181139", \
                            "0.00152891, 0.00154754, 0.00157103, 0.0016027, 0.00164847, 0.00169753, 0.00174955", \
                            "0.00143117, 0.00144662, 0.00147331, 0.00151714, 0.00157639, 0.00163875, 0.00170025", \
                            "0.00142408, 0.00142128, 0.00143264, 0.00146435, 0.00152199, 0.00159213, 0.00166161", \
                            "0.00166305, 0.00162028, 0.0015889, 0.00156398, 0.00156639, 0.00160219, 0.00165526");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00621337, 0.00566798, 0.00492124, 0.00341093, 0.000399922, -0.00561868, -0.0179556", \
                            "0.00619463, 0.00564799, 0.0049049, 0.00339596, 0.000386931, -0.00563239, -0.0179664", \
                            "0.00615001, 0.00560687, 0.0048642, 0.0033617, 0.00036293, -0.00564667, -0.0179701", \
                            "0.00607518, 0.00553298, 0.00479566, 0.00330938, 0.000337788, -0.00563851, -0.017927", \
                            "0.00604969, 0.00550038, 0.00476357, 0.00328987, 0.000346724, -0.00558709, -0.0178174", \
                            "0.00622938, 0.00565476, 0.00489826, 0.00340459, 0.000454596, -0.00546014, -0.0176199", \
                            "0.00679302, 0.00617604, 0.00537873, 0.00383129, 0.000823879, -0.0051175, -0.0171925");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0164182, 0.0163545, 0.0164028, 0.0165357, 0.0166872, 0.0167855, 0.0168225", \
                            "0.0163182, 0.0162535, 0.016302, 0.0164375, 0.0165936, 0.0166964, 0.016737", \
                            "0.0162432, 0.0161758, 0.0162233, 0.0163595, 0.0165194, 0.0166272, 0.0166701", \
                            "0.0162326, 0.0161616, 0.0162065, 0.0163413, 0.0165065, 0.0166237, 0.0166724", \
                            "0.0163148, 0.0162381, 0.0162755, 0.0164026, 0.0165759, 0.0167153, 0.0167808", \
                            "0.0165219, 0.0164284, 0.0164483, 0.0165606, 0.0167466, 0.0169356, 0.0170527", \
                            "0.0169785, 0.0168593, 0.016854, 0.0169412, 0.0171224, 0.0173561, 0.0175483");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0157317, 0.0152429, 0.0145588, 0.0131488, 0.0102781, 0.00447248, -0.00721968", \
                            "0.0156709, 0.0152011, 0.0145384, 0.013159, 0.0103175, 0.00453564, -0.0071423", \
                            "0.0156219, 0.0151631, 0.01452, 0.0131736, 0.0103743, 0.00463028, -0.00701814", \
                            "0.0155873, 0.0151312, 0.0144975, 0.0131753, 0.010418, 0.00472201, -0.00688681", \
                            "0.0155704, 0.0151094, 0.0144754, 0.0131622, 0.010431, 0.00477694, -0.00678796", \
                            "0.015618, 0.0151407, 0.0144933, 0.0131679, 0.010433, 0.00479753, -0.00673605", \
                            "0.015965, 0.0154446, 0.0147539, 0.0133703, 0.0105727, 0.00489361, -0.00665383");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00262006, 0.00261966, 0.00262093, 0.00262357, 0.00263931, 0.00265842, 0.00268592", \
                            "0.00257643, 0.00258135, 0.00258578, 0.00259238, 0.00261159, 0.0026329, 0.00266214", \
                            "0.00251389, 0.00252476, 0.00253615, 0.00255254, 0.00257944, 0.00260696, 0.00263901", \
                            "0.00242254, 0.00244381, 0.00246669, 0.00249816, 0.00253975, 0.00257753, 0.00261734", \
                            "0.0023138, 0.00234274, 0.00237469, 0.00242263, 0.00248217, 0.00254023, 0.00259316", \
                            "0.00224713, 0.00226685, 0.0022946, 0.00234307, 0.00241362, 0.00249174, 0.00256314", \
                            "0.00231174, 0.00230745, 0.00231181, 0.0023322, 0.00238158, 0.00245518, 0.00253457");
                }
            }
        }
    }
}
