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
            value : 0.278572;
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
            capacitance : 0.002293;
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
                    values ("0.067294, 0.102431, 0.148289, 0.238991, 0.419282, 0.779026, 1.497960", \
                            "0.076817, 0.111854, 0.157829, 0.248759, 0.429337, 0.789331, 1.508410", \
                            "0.097480, 0.132064, 0.177960, 0.269029, 0.449890, 0.810157, 1.529440", \
                            "0.140564, 0.174229, 0.219623, 0.310409, 0.491277, 0.851714, 1.571190", \
                            "0.219384, 0.260643, 0.304989, 0.394563, 0.574690, 0.934805, 1.654190", \
                            "0.345831, 0.408739, 0.471685, 0.566007, 0.743420, 1.101810, 1.820260", \
                            "0.548655, 0.644307, 0.741016, 0.884674, 1.086260, 1.438950, 2.153870");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.032058, 0.055020, 0.085617, 0.146780, 0.269134, 0.513864, 1.003340", \
                            "0.032073, 0.055026, 0.085606, 0.146783, 0.269137, 0.513863, 1.003340", \
                            "0.032125, 0.055031, 0.085607, 0.146781, 0.269133, 0.513865, 1.003340", \
                            "0.033774, 0.055042, 0.085609, 0.146782, 0.269132, 0.513865, 1.003340", \
                            "0.051826, 0.062559, 0.085980, 0.146796, 0.269135, 0.513861, 1.003340", \
                            "0.084618, 0.100401, 0.115627, 0.151634, 0.269136, 0.513863, 1.003340", \
                            "0.140448, 0.165921, 0.189740, 0.223568, 0.286593, 0.513861, 1.003340");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.026320, 0.038444, 0.059446, 0.132379, 0.325819, 0.708748, 1.471080", \
                            "0.033684, 0.045875, 0.066780, 0.139640, 0.333262, 0.716301, 1.478690", \
                            "0.044469, 0.061897, 0.083316, 0.155893, 0.349781, 0.733012, 1.495510", \
                            "0.056719, 0.086166, 0.119797, 0.193712, 0.387882, 0.771385, 1.534040", \
                            "0.067911, 0.119336, 0.180033, 0.281372, 0.475038, 0.858807, 1.621680", \
                            "0.072453, 0.164869, 0.277624, 0.458154, 0.661586, 1.045080, 1.808010", \
                            "0.065337, 0.234243, 0.445368, 0.758909, 1.043020, 1.424410, 2.186500");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.014797, 0.032522, 0.076957, 0.208773, 0.429014, 0.817972, 1.594860", \
                            "0.016098, 0.032328, 0.076517, 0.208533, 0.429007, 0.817970, 1.594860", \
                            "0.025366, 0.037624, 0.076968, 0.208136, 0.428995, 0.817971, 1.594860", \
                            "0.043183, 0.061616, 0.092560, 0.209088, 0.428971, 0.817970, 1.594860", \
                            "0.076831, 0.111320, 0.152445, 0.235285, 0.428725, 0.817971, 1.594860", \
                            "0.141720, 0.209402, 0.283997, 0.325857, 0.433648, 0.817971, 1.594860", \
                            "0.269925, 0.403412, 0.529040, 0.542416, 0.505927, 0.817816, 1.594860");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0054605, 0.0049997, 0.00429826, 0.00280295, -0.000280846, -0.00652187, -0.0190518", \
                            "0.0053769, 0.00491352, 0.00422603, 0.00275776, -0.000298856, -0.00651594, -0.019032", \
                            "0.00534486, 0.00485929, 0.00417145, 0.0027194, -0.000307157, -0.00649796, -0.0189942", \
                            "0.00540001, 0.00488162, 0.00417552, 0.00271918, -0.000293157, -0.00646146, -0.0189385", \
                            "0.00558948, 0.0050255, 0.00428372, 0.00279181, -0.000240499, -0.0064115, -0.018881", \
                            "0.00599061, 0.00537062, 0.00457401, 0.00301521, -8.28013e-05, -0.00630259, -0.0188001", \
                            "0.00666421, 0.00598431, 0.00512819, 0.00348109, 0.000274173, -0.00605019, -0.0186294");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.000330669, -0.000318421, -0.000300715, -0.000291621, -0.000295523, -0.000309022, -0.000327173", \
                            "-0.000401536, -0.000368728, -0.000336198, -0.000314448, -0.00030772, -0.00031521, -0.000330823", \
                            "-0.000487508, -0.0004429, -0.000392683, -0.000351069, -0.0003293, -0.000326966, -0.00033636", \
                            "-0.000564846, -0.000526977, -0.000468847, -0.000407691, -0.000365264, -0.000347357, -0.000347403", \
                            "-0.0005903, -0.000584579, -0.000541663, -0.000478518, -0.000418319, -0.000380915, -0.000366384", \
                            "-0.000504142, -0.000550115, -0.000547485, -0.00051904, -0.000469901, -0.000422629, -0.000393131", \
                            "-0.000201904, -0.00032224, -0.000384572, -0.000432736, -0.000450559, -0.000437778, -0.000413869");
                }
            }
        }
    }
    cell (tl_nand2_1) {
        area : 24.3984;
        cell_leakage_power : 0.505997;
        leakage_power () {
            when : "!A&!B";
            value : 0.252754;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.681862;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.547406;
        }
        leakage_power () {
            when : "A&B";
            value : 0.541965;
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
            rise_capacitance : 0.002376;
            fall_capacitance : 0.002592;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.002380;
            rise_capacitance : 0.002278;
            fall_capacitance : 0.002483;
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
                    values ("0.076197, 0.111383, 0.157256, 0.247597, 0.426737, 0.783827, 1.497130", \
                            "0.085159, 0.120177, 0.166172, 0.256871, 0.436459, 0.793874, 1.507410", \
                            "0.105394, 0.139901, 0.185674, 0.276451, 0.456412, 0.814288, 1.528160", \
                            "0.148214, 0.181816, 0.227014, 0.317377, 0.497294, 0.855424, 1.569610", \
                            "0.230595, 0.268566, 0.312406, 0.401512, 0.580563, 0.938336, 1.652510", \
                            "0.364797, 0.422354, 0.481743, 0.573436, 0.749740, 1.105680, 1.818830", \
                            "0.583395, 0.669655, 0.759900, 0.897257, 1.093810, 1.443960, 2.153360");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.037418, 0.060371, 0.090973, 0.152148, 0.274487, 0.519219, 1.008700", \
                            "0.037497, 0.060378, 0.090975, 0.152134, 0.274488, 0.519220, 1.008700", \
                            "0.037438, 0.060394, 0.090968, 0.152139, 0.274485, 0.519219, 1.008700", \
                            "0.037955, 0.060370, 0.090973, 0.152138, 0.274490, 0.519220, 1.008700", \
                            "0.054274, 0.065756, 0.091022, 0.152151, 0.274485, 0.519219, 1.008700", \
                            "0.087615, 0.102622, 0.117550, 0.155961, 0.274488, 0.519218, 1.008700", \
                            "0.143157, 0.167330, 0.190887, 0.224897, 0.290378, 0.519217, 1.008690");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.028375, 0.039875, 0.057871, 0.108943, 0.298329, 0.723108, 1.568080", \
                            "0.034790, 0.046316, 0.064304, 0.115342, 0.304730, 0.729632, 1.574680", \
                            "0.044279, 0.059822, 0.078424, 0.129302, 0.318643, 0.743741, 1.588890", \
                            "0.053183, 0.077913, 0.106392, 0.161069, 0.350074, 0.775389, 1.620680", \
                            "0.056467, 0.097222, 0.144747, 0.231087, 0.422888, 0.848093, 1.693410", \
                            "0.043321, 0.112422, 0.195079, 0.347147, 0.585294, 1.008610, 1.853270", \
                            "-0.003622, 0.116084, 0.264034, 0.538910, 0.910624, 1.343740, 2.185520");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.016882, 0.031574, 0.060495, 0.174082, 0.445512, 0.875021, 1.696390", \
                            "0.017798, 0.031476, 0.060282, 0.173764, 0.445415, 0.875020, 1.696390", \
                            "0.026082, 0.036523, 0.061419, 0.173227, 0.445256, 0.875021, 1.696390", \
                            "0.042098, 0.057006, 0.077866, 0.176828, 0.444926, 0.875020, 1.696390", \
                            "0.071425, 0.096555, 0.129852, 0.213105, 0.445722, 0.875018, 1.696390", \
                            "0.125878, 0.171935, 0.232621, 0.333230, 0.484077, 0.874966, 1.696390", \
                            "0.230540, 0.318756, 0.434029, 0.583209, 0.623924, 0.879989, 1.696390");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.098323, 0.132875, 0.178325, 0.268401, 0.447549, 0.804843, 1.518490", \
                            "0.107808, 0.142512, 0.188172, 0.278537, 0.457961, 0.815458, 1.529240", \
                            "0.128107, 0.162789, 0.208512, 0.299125, 0.478906, 0.836768, 1.550790", \
                            "0.170337, 0.204686, 0.250233, 0.340790, 0.520774, 0.878979, 1.593330", \
                            "0.256692, 0.290583, 0.335328, 0.425109, 0.604596, 0.962682, 1.677130", \
                            "0.404654, 0.454246, 0.507599, 0.596490, 0.773801, 1.130360, 1.843950", \
                            "0.642558, 0.718018, 0.799641, 0.927580, 1.117060, 1.468460, 2.178600");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.042306, 0.065302, 0.095978, 0.157295, 0.279890, 0.524925, 1.014780", \
                            "0.042280, 0.065298, 0.095976, 0.157295, 0.279890, 0.524925, 1.014780", \
                            "0.042273, 0.065302, 0.095961, 0.157309, 0.279893, 0.524924, 1.014780", \
                            "0.042301, 0.065307, 0.095982, 0.157308, 0.279891, 0.524925, 1.014780", \
                            "0.048230, 0.066056, 0.095980, 0.157304, 0.279892, 0.524924, 1.014780", \
                            "0.077576, 0.094321, 0.111258, 0.158296, 0.279892, 0.524924, 1.014780", \
                            "0.127088, 0.153988, 0.179808, 0.216570, 0.290445, 0.524922, 1.014770");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.037007, 0.050843, 0.073109, 0.139203, 0.343724, 0.767488, 1.611920", \
                            "0.042841, 0.056778, 0.079076, 0.145142, 0.349748, 0.773606, 1.618090", \
                            "0.053221, 0.069067, 0.091560, 0.157622, 0.362400, 0.786462, 1.631060", \
                            "0.067275, 0.089934, 0.118519, 0.186305, 0.391550, 0.816085, 1.660960", \
                            "0.081335, 0.119577, 0.165466, 0.254909, 0.462061, 0.887717, 1.733250", \
                            "0.085263, 0.153932, 0.237267, 0.389442, 0.624162, 1.051910, 1.898720", \
                            "0.058850, 0.185031, 0.341520, 0.622366, 0.957736, 1.395440, 2.244410");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.020438, 0.039135, 0.077716, 0.206167, 0.458128, 0.875033, 1.696390", \
                            "0.020494, 0.039051, 0.077447, 0.205968, 0.458096, 0.875032, 1.696390", \
                            "0.024629, 0.040844, 0.077417, 0.205584, 0.458029, 0.875033, 1.696390", \
                            "0.035970, 0.053421, 0.085723, 0.206484, 0.457925, 0.875034, 1.696390", \
                            "0.061315, 0.086593, 0.123875, 0.227509, 0.457527, 0.875033, 1.696390", \
                            "0.111661, 0.157908, 0.218369, 0.314179, 0.474502, 0.875026, 1.696390", \
                            "0.212066, 0.301580, 0.414470, 0.524459, 0.562802, 0.876034, 1.696390");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00608077, 0.00562757, 0.00492437, 0.00339167, 0.000195149, -0.00630084, -0.0193693", \
                            "0.00594179, 0.00547691, 0.00478998, 0.00329408, 0.000140949, -0.00632282, -0.0193693", \
                            "0.00587463, 0.0053753, 0.0046756, 0.00319432, 7.98877e-05, -0.00634069, -0.019355", \
                            "0.00591807, 0.00537729, 0.00464697, 0.00314726, 4.23661e-05, -0.00634797, -0.0193299", \
                            "0.00613072, 0.00554078, 0.00476663, 0.00321784, 7.85629e-05, -0.00631861, -0.0192886", \
                            "0.0066122, 0.00596135, 0.00512645, 0.00349867, 0.000275697, -0.006187, -0.0191936", \
                            "0.00748313, 0.00676166, 0.00585642, 0.00412334, 0.000765004, -0.00583701, -0.0189584");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00015034, 0.000109189, 0.000108509, 0.000113581, 0.000108893, 9.22459e-05, 6.87609e-05", \
                            "8.83001e-05, 6.45073e-05, 7.64658e-05, 9.33822e-05, 9.78562e-05, 8.65494e-05, 6.57856e-05", \
                            "1.07133e-05, -2.25246e-06, 2.43064e-05, 5.89178e-05, 7.65628e-05, 7.48663e-05, 5.87969e-05", \
                            "-5.9806e-05, -7.5994e-05, -4.31058e-05, 8.34905e-06, 4.51694e-05, 5.59859e-05, 4.99971e-05", \
                            "-7.84401e-05, -0.000121917, -0.000101795, -5.06035e-05, -2.34575e-07, 2.86438e-05, 3.41331e-05", \
                            "3.67495e-05, -5.83889e-05, -7.97597e-05, -6.61406e-05, -3.17509e-05, 8.59689e-07, 1.62056e-05", \
                            "0.000433999, 0.000253416, 0.000158056, 8.27079e-05, 3.78859e-05, 2.30085e-05, 2.02367e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00835922, 0.00779734, 0.00702028, 0.00542602, 0.00218837, -0.00432527, -0.017392", \
                            "0.00827967, 0.007737, 0.00698012, 0.00541322, 0.00220329, -0.00429037, -0.0173452", \
                            "0.00823525, 0.00769421, 0.00694894, 0.00540761, 0.0022326, -0.00422758, -0.0172606", \
                            "0.00827339, 0.0077193, 0.00696903, 0.00543652, 0.00229031, -0.0041328, -0.0171329", \
                            "0.00845843, 0.0078752, 0.00710011, 0.00554239, 0.0023852, -0.00402638, -0.0170052", \
                            "0.00889784, 0.00826958, 0.00744757, 0.00582866, 0.00260721, -0.00385513, -0.0168597", \
                            "0.00969697, 0.00901828, 0.00814017, 0.00643144, 0.00309209, -0.00349643, -0.0166047");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("3.54922e-05, 2.51803e-05, 2.75212e-05, 2.86505e-05, 2.16755e-05, 3.23124e-06, -2.16741e-05", \
                            "-1.18831e-05, -7.49076e-06, 4.24694e-06, 1.47631e-05, 1.29959e-05, -1.53151e-06, -2.44315e-05", \
                            "-8.19867e-05, -6.18469e-05, -3.60407e-05, -1.11666e-05, -2.14931e-06, -9.89267e-06, -2.92985e-05", \
                            "-0.000162201, -0.000137113, -9.91012e-05, -5.74412e-05, -3.09409e-05, -2.57713e-05, -3.65488e-05", \
                            "-0.000226028, -0.000212229, -0.000174819, -0.000122659, -7.65343e-05, -5.31538e-05, -5.16639e-05", \
                            "-0.000223446, -0.000238019, -0.00021954, -0.000179986, -0.000130852, -9.24803e-05, -7.54408e-05", \
                            "-4.56739e-05, -0.000118973, -0.000146119, -0.000154727, -0.000142087, -0.000117441, -9.70791e-05");
                }
            }
        }
    }
    cell (tl_xor2_1) {
        area : 50.6736;
        cell_leakage_power : 0.729946;
        leakage_power () {
            when : "!A&!B";
            value : 0.754093;
        }
        leakage_power () {
            when : "!A&B";
            value : 1.07689;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.734486;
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
            capacitance : 0.004363;
            rise_capacitance : 0.004170;
            fall_capacitance : 0.004556;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.004946;
            rise_capacitance : 0.004830;
            fall_capacitance : 0.005061;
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
                    values ("0.365357, 0.428274, 0.509521, 0.666512, 0.968594, 1.549540, 2.667210", \
                            "0.372567, 0.435470, 0.516700, 0.673698, 0.975825, 1.556820, 2.674500", \
                            "0.389142, 0.451970, 0.533129, 0.690076, 0.992283, 1.573480, 2.691320", \
                            "0.427580, 0.490224, 0.571258, 0.728195, 1.030660, 1.612350, 2.730650", \
                            "0.513542, 0.576133, 0.657198, 0.814333, 1.117260, 1.699610, 2.818550", \
                            "0.687702, 0.750125, 0.831061, 0.988108, 1.291120, 1.873760, 2.993100", \
                            "1.000060, 1.062350, 1.143360, 1.299950, 1.602550, 2.185030, 3.304520");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.106314, 0.143217, 0.190909, 0.283125, 0.460779, 0.801888, 1.456960", \
                            "0.106304, 0.143211, 0.190907, 0.283119, 0.460775, 0.801882, 1.456960", \
                            "0.106295, 0.143208, 0.190901, 0.283119, 0.460778, 0.801873, 1.456940", \
                            "0.106299, 0.143220, 0.190920, 0.283138, 0.460772, 0.801843, 1.456900", \
                            "0.106431, 0.143320, 0.190996, 0.283177, 0.460767, 0.801795, 1.456810", \
                            "0.107051, 0.143863, 0.191455, 0.283549, 0.461043, 0.801975, 1.456910", \
                            "0.107848, 0.145081, 0.193230, 0.285381, 0.462459, 0.803077, 1.457780");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.416124, 0.439556, 0.468017, 0.524242, 0.648408, 0.861373, 1.254180", \
                            "0.425661, 0.449121, 0.477608, 0.533911, 0.658171, 0.871178, 1.264000", \
                            "0.447040, 0.470431, 0.498871, 0.555191, 0.679557, 0.892624, 1.285440", \
                            "0.489691, 0.512985, 0.541342, 0.597610, 0.722058, 0.935202, 1.328010", \
                            "0.571635, 0.594863, 0.623144, 0.679292, 0.803798, 1.017160, 1.410090", \
                            "0.733724, 0.756818, 0.784916, 0.840762, 0.965259, 1.179270, 1.572750", \
                            "1.054850, 1.078850, 1.107580, 1.163740, 1.288600, 1.503680, 1.898230");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.061275, 0.076833, 0.101100, 0.166657, 0.283427, 0.463349, 0.850057", \
                            "0.061271, 0.076840, 0.101091, 0.166660, 0.283423, 0.463353, 0.850073", \
                            "0.061287, 0.076831, 0.101108, 0.166684, 0.283420, 0.463340, 0.850085", \
                            "0.061285, 0.076840, 0.101109, 0.166700, 0.283416, 0.463305, 0.850092", \
                            "0.061290, 0.076837, 0.101101, 0.166670, 0.283424, 0.463257, 0.850095", \
                            "0.061316, 0.076861, 0.101051, 0.166438, 0.283440, 0.463248, 0.850078", \
                            "0.065048, 0.080104, 0.103419, 0.167397, 0.284017, 0.463364, 0.849993");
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
                    values ("0.146480, 0.183203, 0.231234, 0.325838, 0.513028, 0.885772, 1.629780", \
                            "0.155331, 0.192083, 0.240357, 0.335422, 0.523179, 0.896418, 1.640750", \
                            "0.175580, 0.212217, 0.260448, 0.355749, 0.544042, 0.917899, 1.662760", \
                            "0.218551, 0.254988, 0.303110, 0.398401, 0.586970, 0.961401, 1.706860", \
                            "0.305556, 0.341868, 0.389839, 0.485049, 0.673695, 1.048460, 1.794410", \
                            "0.470211, 0.514550, 0.564465, 0.659460, 0.847947, 1.222730, 1.968880", \
                            "0.743972, 0.810633, 0.885205, 1.005700, 1.198360, 1.572390, 2.318060");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.063746, 0.085713, 0.114738, 0.172450, 0.287300, 0.516830, 0.975633", \
                            "0.063770, 0.085710, 0.114741, 0.172446, 0.287298, 0.516830, 0.975633", \
                            "0.063756, 0.085715, 0.114728, 0.172452, 0.287304, 0.516829, 0.975639", \
                            "0.063786, 0.085705, 0.114742, 0.172444, 0.287299, 0.516828, 0.975643", \
                            "0.064492, 0.085778, 0.114730, 0.172443, 0.287303, 0.516832, 0.975650", \
                            "0.089384, 0.099181, 0.118538, 0.172467, 0.287291, 0.516822, 0.975621", \
                            "0.147773, 0.158597, 0.173112, 0.201364, 0.288211, 0.516822, 0.975632");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.048892, 0.062778, 0.083848, 0.140283, 0.309640, 0.667837, 1.378480", \
                            "0.055244, 0.069053, 0.090073, 0.146341, 0.315560, 0.673800, 1.384450", \
                            "0.069740, 0.083035, 0.103840, 0.159892, 0.329039, 0.687385, 1.398090", \
                            "0.096065, 0.113643, 0.135708, 0.190849, 0.359816, 0.718322, 1.429120", \
                            "0.130056, 0.158786, 0.195009, 0.264027, 0.431323, 0.789780, 1.500580", \
                            "0.171538, 0.221020, 0.284085, 0.402487, 0.591903, 0.948901, 1.659050", \
                            "0.221404, 0.309896, 0.423650, 0.631456, 0.917559, 1.283040, 1.990400");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.040189, 0.060887, 0.099960, 0.214083, 0.439560, 0.804751, 1.495590", \
                            "0.039663, 0.060503, 0.099481, 0.213593, 0.439333, 0.804782, 1.495660", \
                            "0.040622, 0.059971, 0.098528, 0.212911, 0.439074, 0.804794, 1.495710", \
                            "0.058176, 0.072557, 0.105016, 0.212679, 0.438726, 0.804791, 1.495720", \
                            "0.099058, 0.120516, 0.149423, 0.237178, 0.438591, 0.804782, 1.495730", \
                            "0.179113, 0.217439, 0.265376, 0.336043, 0.473618, 0.804597, 1.495730", \
                            "0.338661, 0.409881, 0.489967, 0.574242, 0.610531, 0.816739, 1.495730");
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
                    values ("0.283884, 0.347735, 0.429858, 0.587983, 0.891179, 1.472420, 2.588130", \
                            "0.291614, 0.355469, 0.437599, 0.595731, 0.898905, 1.480050, 2.595600", \
                            "0.308382, 0.372220, 0.454349, 0.612518, 0.915777, 1.496960, 2.612450", \
                            "0.346704, 0.410451, 0.492537, 0.650780, 0.954313, 1.535870, 2.651640", \
                            "0.430968, 0.494317, 0.576144, 0.734243, 1.037940, 1.619970, 2.736280", \
                            "0.593396, 0.655740, 0.736771, 0.894088, 1.197310, 1.779400, 2.896180", \
                            "0.881938, 0.942977, 1.022330, 1.178070, 1.479920, 2.061270, 3.178130");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.098268, 0.134507, 0.181634, 0.273025, 0.449488, 0.788742, 1.440990", \
                            "0.098234, 0.134506, 0.181628, 0.273021, 0.449482, 0.788742, 1.441000", \
                            "0.098228, 0.134483, 0.181608, 0.273003, 0.449466, 0.788727, 1.440990", \
                            "0.098191, 0.134475, 0.181599, 0.272998, 0.449450, 0.788697, 1.440950", \
                            "0.098442, 0.134693, 0.181807, 0.273172, 0.449587, 0.788799, 1.441020", \
                            "0.100311, 0.136066, 0.182973, 0.274146, 0.450400, 0.789478, 1.441590", \
                            "0.110784, 0.141922, 0.187242, 0.277762, 0.453139, 0.791649, 1.443390");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.372935, 0.395937, 0.423604, 0.477367, 0.599309, 0.814897, 1.208540", \
                            "0.378027, 0.401036, 0.428716, 0.482463, 0.604411, 0.820190, 1.213930", \
                            "0.393112, 0.416049, 0.443696, 0.497383, 0.619334, 0.835277, 1.229110", \
                            "0.428084, 0.450943, 0.478505, 0.532075, 0.654016, 0.870121, 1.264040", \
                            "0.502049, 0.524817, 0.552255, 0.605639, 0.727526, 0.943938, 1.338050", \
                            "0.654413, 0.677014, 0.704277, 0.757337, 0.879149, 1.096310, 1.491000", \
                            "0.948525, 0.975179, 1.006340, 1.063920, 1.188830, 1.407170, 1.802600");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.060585, 0.075474, 0.098065, 0.160722, 0.282796, 0.464527, 0.849537", \
                            "0.060537, 0.075434, 0.097957, 0.160529, 0.282843, 0.464662, 0.849621", \
                            "0.060531, 0.075395, 0.097881, 0.160375, 0.282880, 0.464765, 0.849699", \
                            "0.060514, 0.075368, 0.097814, 0.160229, 0.282899, 0.464838, 0.849761", \
                            "0.060502, 0.075352, 0.097742, 0.160017, 0.282905, 0.464889, 0.849801", \
                            "0.060598, 0.075400, 0.097657, 0.159531, 0.282888, 0.464986, 0.849822", \
                            "0.074529, 0.089562, 0.110939, 0.169431, 0.287395, 0.465763, 0.849884");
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
                    values ("0.176152, 0.212207, 0.259759, 0.353930, 0.541011, 0.913982, 1.659140", \
                            "0.185988, 0.222297, 0.270049, 0.364542, 0.551979, 0.925239, 1.670600", \
                            "0.206954, 0.243369, 0.291318, 0.386162, 0.574075, 0.947813, 1.693560", \
                            "0.250208, 0.286635, 0.334667, 0.429764, 0.618160, 0.992510, 1.738830", \
                            "0.337216, 0.373595, 0.421649, 0.516835, 0.705498, 1.080340, 1.827230", \
                            "0.509529, 0.548232, 0.596243, 0.691286, 0.879912, 1.254860, 2.002020", \
                            "0.803950, 0.862194, 0.929226, 1.040780, 1.230140, 1.604330, 2.350990");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.069967, 0.091857, 0.120853, 0.178612, 0.293809, 0.523830, 0.983995", \
                            "0.069996, 0.091855, 0.120842, 0.178608, 0.293810, 0.523834, 0.984002", \
                            "0.069990, 0.091858, 0.120840, 0.178616, 0.293809, 0.523835, 0.984014", \
                            "0.069975, 0.091856, 0.120853, 0.178601, 0.293806, 0.523833, 0.984026", \
                            "0.070023, 0.091866, 0.120856, 0.178602, 0.293791, 0.523822, 0.984023", \
                            "0.081909, 0.096525, 0.121381, 0.178583, 0.293767, 0.523782, 0.983982", \
                            "0.133129, 0.147225, 0.164338, 0.196995, 0.293802, 0.523708, 0.983902");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.064610, 0.081768, 0.108499, 0.179914, 0.357295, 0.714378, 1.424240", \
                            "0.070456, 0.087576, 0.114250, 0.185521, 0.362920, 0.720052, 1.429950", \
                            "0.082710, 0.099756, 0.126367, 0.197548, 0.375058, 0.732334, 1.442320", \
                            "0.108684, 0.127682, 0.154411, 0.225548, 0.403460, 0.761129, 1.471360", \
                            "0.151565, 0.179563, 0.216256, 0.293446, 0.472292, 0.830968, 1.541860", \
                            "0.213789, 0.263318, 0.326456, 0.442132, 0.632165, 0.992846, 1.705080", \
                            "0.297537, 0.389971, 0.507478, 0.707889, 0.964859, 1.334360, 2.048930");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.052232, 0.080370, 0.131050, 0.247024, 0.455300, 0.808108, 1.498860", \
                            "0.051901, 0.079995, 0.130599, 0.246660, 0.455209, 0.808107, 1.498860", \
                            "0.051537, 0.079192, 0.129917, 0.246217, 0.455098, 0.808106, 1.498860", \
                            "0.060166, 0.084492, 0.131862, 0.245515, 0.454952, 0.808105, 1.498860", \
                            "0.092618, 0.117871, 0.157928, 0.257890, 0.454535, 0.808105, 1.498860", \
                            "0.169202, 0.206540, 0.252173, 0.325008, 0.469701, 0.808085, 1.498870", \
                            "0.329169, 0.395475, 0.459145, 0.513523, 0.555654, 0.812122, 1.498870");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0098865, 0.00933263, 0.00858762, 0.00708636, 0.00407647, -0.00191793, -0.0140093", \
                            "0.00985368, 0.00929968, 0.00855339, 0.00705034, 0.00404495, -0.00194855, -0.0140346", \
                            "0.00980437, 0.00924442, 0.0084979, 0.00699233, 0.00398964, -0.00199126, -0.0140634", \
                            "0.00971198, 0.00914534, 0.00839034, 0.00688459, 0.00389792, -0.00205184, -0.0140833", \
                            "0.00956886, 0.00900104, 0.00824902, 0.00675641, 0.0037962, -0.00211216, -0.0140925", \
                            "0.00957595, 0.00900125, 0.00824413, 0.00674683, 0.00379022, -0.0020987, -0.0140299", \
                            "0.00990272, 0.00930937, 0.00853295, 0.0070083, 0.00402091, -0.00188565, -0.0137751");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0176084, 0.0175651, 0.0176514, 0.0178468, 0.0180484, 0.0181473, 0.0181484", \
                            "0.0175548, 0.017513, 0.0176001, 0.0177986, 0.018005, 0.0181064, 0.0181048", \
                            "0.0175231, 0.0174789, 0.0175659, 0.017765, 0.0179782, 0.018086, 0.0180837", \
                            "0.0175161, 0.01747, 0.0175542, 0.0177535, 0.0179751, 0.018094, 0.0180928", \
                            "0.0175164, 0.0174691, 0.0175497, 0.0177431, 0.0179735, 0.0181174, 0.0181311", \
                            "0.0175469, 0.0174905, 0.0175557, 0.0177291, 0.0179617, 0.0181548, 0.0182231", \
                            "0.0177394, 0.0176683, 0.0177154, 0.0178667, 0.0181026, 0.0183581, 0.018524");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0134019, 0.0129688, 0.0123307, 0.0109667, 0.00812179, 0.00232405, -0.00936953", \
                            "0.0132475, 0.0128188, 0.0122011, 0.0108732, 0.00807388, 0.00231521, -0.00934975", \
                            "0.0131353, 0.0126956, 0.0120774, 0.0107716, 0.0080148, 0.0023058, -0.0093192", \
                            "0.0130759, 0.0126234, 0.0119952, 0.0106882, 0.0079553, 0.00229184, -0.00928689", \
                            "0.0130618, 0.0125982, 0.0119629, 0.0106518, 0.00792451, 0.00228859, -0.00924928", \
                            "0.0131426, 0.0126586, 0.0120068, 0.0106792, 0.00794447, 0.00231413, -0.00920287", \
                            "0.0136326, 0.0130773, 0.012361, 0.0109535, 0.00814027, 0.00244837, -0.00910103");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00184537, 0.00184563, 0.00185497, 0.0018727, 0.00189972, 0.00193995, 0.00199382", \
                            "0.00174961, 0.00175326, 0.00176648, 0.00178827, 0.00181755, 0.00185876, 0.001912", \
                            "0.00163695, 0.00164761, 0.00166846, 0.00169973, 0.00173565, 0.00178067, 0.00183538", \
                            "0.00152096, 0.00154232, 0.00157122, 0.00161406, 0.00166376, 0.00171578, 0.00177294", \
                            "0.00142595, 0.00144602, 0.00147767, 0.00152875, 0.00159215, 0.00165922, 0.00172578", \
                            "0.00143303, 0.00143246, 0.00144705, 0.00148203, 0.00154029, 0.00161311, 0.00168698", \
                            "0.00170269, 0.00166075, 0.00162904, 0.00160223, 0.00160048, 0.00163318, 0.00168622");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00624355, 0.00571692, 0.00500197, 0.00354773, 0.000611782, -0.00529036, -0.0172806", \
                            "0.00622599, 0.00569916, 0.00498718, 0.00353294, 0.000595911, -0.00531307, -0.0173058", \
                            "0.00618419, 0.00565542, 0.00494156, 0.00348986, 0.00055823, -0.00534499, -0.0173365", \
                            "0.00610859, 0.00557705, 0.00486087, 0.00341522, 0.000498348, -0.00538435, -0.017351", \
                            "0.00608345, 0.00553512, 0.00480751, 0.00335341, 0.000443744, -0.00541339, -0.0173368", \
                            "0.00627263, 0.00569445, 0.00493898, 0.00345157, 0.000514536, -0.00534836, -0.0172383", \
                            "0.00686592, 0.00624379, 0.00544497, 0.00389699, 0.000888139, -0.00503344, -0.0169117");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0163937, 0.0162909, 0.0163325, 0.0164948, 0.0166791, 0.0168031, 0.0168567", \
                            "0.0162913, 0.0161882, 0.0162301, 0.0163941, 0.0165813, 0.0167086, 0.0167638", \
                            "0.0162249, 0.0161193, 0.0161607, 0.0163239, 0.0165145, 0.0166456, 0.0167029", \
                            "0.0162262, 0.0161177, 0.0161557, 0.0163176, 0.0165125, 0.0166513, 0.0167131", \
                            "0.0163183, 0.016205, 0.0162362, 0.0163898, 0.0165893, 0.016749, 0.0168273", \
                            "0.016532, 0.0164038, 0.0164186, 0.0165548, 0.0167639, 0.0169711, 0.0171022", \
                            "0.0170088, 0.0168555, 0.0168462, 0.0169502, 0.0171445, 0.0173874, 0.0175894");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0156888, 0.0151812, 0.0144868, 0.0130685, 0.0101875, 0.00438122, -0.00729528", \
                            "0.0156227, 0.0151318, 0.014456, 0.0130627, 0.0102087, 0.00442728, -0.0072341", \
                            "0.0155653, 0.0150841, 0.0144232, 0.013058, 0.0102447, 0.00450068, -0.00713154", \
                            "0.015533, 0.0150545, 0.0144033, 0.0130589, 0.0102835, 0.00458827, -0.00700021", \
                            "0.0155295, 0.0150517, 0.0144001, 0.0130652, 0.0103138, 0.00465868, -0.00688336", \
                            "0.0155971, 0.0151092, 0.0144504, 0.0131104, 0.0103619, 0.00472103, -0.00679365", \
                            "0.0160144, 0.0154808, 0.0147773, 0.0133772, 0.0105665, 0.00487327, -0.00666823");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00260708, 0.00261093, 0.00261875, 0.00262984, 0.00264644, 0.00266989, 0.00270198", \
                            "0.00256381, 0.00257246, 0.00258315, 0.00259725, 0.00261575, 0.00264202, 0.00267548", \
                            "0.00250338, 0.00251801, 0.00253613, 0.00255816, 0.00258502, 0.00261515, 0.00265078", \
                            "0.00241588, 0.00244181, 0.00246852, 0.00250515, 0.00254479, 0.00258673, 0.00262963", \
                            "0.00231343, 0.00234407, 0.00237881, 0.00242902, 0.00249065, 0.00255042, 0.00260638", \
                            "0.00225125, 0.0022734, 0.00230355, 0.00235373, 0.00242476, 0.00250333, 0.00257669", \
                            "0.00233475, 0.00233179, 0.00233568, 0.00235448, 0.00240086, 0.00247373, 0.00255257");
                }
            }
        }
    }
}
