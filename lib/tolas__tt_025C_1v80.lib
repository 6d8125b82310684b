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
}
