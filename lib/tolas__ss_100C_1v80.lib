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
        cell_leakage_power : 2.07395;
        leakage_power () {
            when : "!A";
            value : 1.42086;
        }
        leakage_power () {
            when : "A";
            value : 2.72704;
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
                    values ("0.073613, 0.110555, 0.158495, 0.253253, 0.441729, 0.817951, 1.569940", \
                            "0.082172, 0.119151, 0.167310, 0.262317, 0.451022, 0.827425, 1.579530", \
                            "0.100955, 0.137575, 0.185743, 0.280990, 0.470012, 0.846653, 1.598900", \
                            "0.140516, 0.176239, 0.223959, 0.319036, 0.508143, 0.884985, 1.637410", \
                            "0.209972, 0.255156, 0.302592, 0.396611, 0.585095, 0.961710, 1.714110", \
                            "0.314173, 0.382341, 0.451394, 0.554679, 0.740902, 1.116020, 1.867570", \
                            "0.467113, 0.569643, 0.674787, 0.832769, 1.056400, 1.427210, 2.175720");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.034341, 0.057509, 0.088373, 0.150257, 0.274036, 0.521657, 1.016980", \
                            "0.034340, 0.057482, 0.088400, 0.150254, 0.274032, 0.521659, 1.016980", \
                            "0.034329, 0.057469, 0.088399, 0.150257, 0.274035, 0.521658, 1.016970", \
                            "0.036011, 0.057447, 0.088395, 0.150248, 0.274035, 0.521658, 1.016980", \
                            "0.054567, 0.066445, 0.089102, 0.150247, 0.274036, 0.521654, 1.016970", \
                            "0.085825, 0.103973, 0.121972, 0.157432, 0.274029, 0.521654, 1.016970", \
                            "0.137050, 0.165708, 0.193294, 0.233321, 0.298415, 0.521655, 1.016970");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.037269, 0.055746, 0.086346, 0.182900, 0.449020, 0.983849, 2.047930", \
                            "0.043642, 0.062112, 0.092689, 0.189196, 0.455601, 0.990640, 2.054840", \
                            "0.056752, 0.076628, 0.107018, 0.203262, 0.470078, 1.005480, 2.069880", \
                            "0.072344, 0.104544, 0.140451, 0.236038, 0.503210, 1.039060, 2.103750", \
                            "0.089093, 0.142486, 0.204482, 0.314436, 0.581180, 1.117260, 2.182210", \
                            "0.108750, 0.199159, 0.308547, 0.490378, 0.757302, 1.292340, 2.356970", \
                            "0.152427, 0.309792, 0.504112, 0.806869, 1.128710, 1.658900, 2.721050");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.022680, 0.047990, 0.105314, 0.279399, 0.590035, 1.127200, 2.194540", \
                            "0.022295, 0.047567, 0.104649, 0.278970, 0.590003, 1.127200, 2.194540", \
                            "0.028651, 0.048498, 0.103618, 0.278280, 0.589953, 1.127200, 2.194540", \
                            "0.047947, 0.066698, 0.110571, 0.277412, 0.589894, 1.127200, 2.194540", \
                            "0.082358, 0.116398, 0.157594, 0.291539, 0.589752, 1.127200, 2.194530", \
                            "0.146977, 0.211473, 0.284351, 0.369358, 0.588926, 1.127200, 2.194530", \
                            "0.276259, 0.397194, 0.514710, 0.567998, 0.639095, 1.127110, 2.194540");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00570582, 0.00523257, 0.0045102, 0.00298967, -0.000118582, -0.00638764, -0.0189645", \
                            "0.00561904, 0.00515269, 0.00445268, 0.0029563, -0.000132691, -0.00638429, -0.0189519", \
                            "0.00557497, 0.0050897, 0.004396, 0.00292286, -0.00013625, -0.00636841, -0.0189233", \
                            "0.00562299, 0.00509968, 0.00438633, 0.00291304, -0.000129506, -0.0063397, -0.0188749", \
                            "0.00583156, 0.0052517, 0.00449693, 0.00298449, -7.76792e-05, -0.0062886, -0.0188161", \
                            "0.00628571, 0.0056449, 0.00482839, 0.00323916, 0.000102475, -0.00616208, -0.01872", \
                            "0.00707396, 0.00636661, 0.00548147, 0.00379225, 0.000531362, -0.00585524, -0.018508");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("-0.000225293, -0.000202399, -0.000181953, -0.000173136, -0.00018421, -0.000214785, -0.000259665", \
                            "-0.00030828, -0.000265436, -0.000228144, -0.000201212, -0.000200167, -0.00022346, -0.000264322", \
                            "-0.000394955, -0.000346624, -0.000294218, -0.000246534, -0.000227561, -0.000237908, -0.000272082", \
                            "-0.000436894, -0.000416312, -0.000364356, -0.000305105, -0.000266568, -0.000261178, -0.000284152", \
                            "-0.000367562, -0.000400237, -0.000384236, -0.000344067, -0.000303895, -0.000286763, -0.000298857", \
                            "-5.01361e-05, -0.00016533, -0.000223851, -0.000262959, -0.000277679, -0.000283846, -0.000301233", \
                            "0.000710733, 0.000484197, 0.000318528, 0.000137827, -2.70243e-05, -0.000150146, -0.000235523");
                }
            }
        }
    }
    cell (tl_nand2_1) {
        area : 24.3984;
        cell_leakage_power : 4.07573;
        leakage_power () {
            when : "!A&!B";
            value : 2.06792;
        }
        leakage_power () {
            when : "!A&B";
            value : 4.95025;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.92757;
        }
        leakage_power () {
            when : "A&B";
            value : 5.35716;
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
            fall_capacitance : 0.002607;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.002412;
            rise_capacitance : 0.002320;
            fall_capacitance : 0.002504;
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
                    values ("0.083891, 0.120476, 0.168019, 0.261734, 0.447844, 0.819005, 1.560640", \
                            "0.092002, 0.128589, 0.176379, 0.270487, 0.456961, 0.828417, 1.570230", \
                            "0.110459, 0.146632, 0.194354, 0.288705, 0.475623, 0.847470, 1.589550", \
                            "0.150013, 0.185304, 0.232469, 0.326497, 0.513455, 0.885579, 1.627940", \
                            "0.224695, 0.265579, 0.311602, 0.404398, 0.590512, 0.962292, 1.704630", \
                            "0.340494, 0.401318, 0.465227, 0.563905, 0.747474, 1.117410, 1.858660", \
                            "0.517610, 0.607373, 0.703012, 0.851160, 1.066130, 1.431110, 2.168720");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.039686, 0.062753, 0.093564, 0.155218, 0.278515, 0.525136, 1.018440", \
                            "0.039718, 0.062773, 0.093559, 0.155224, 0.278508, 0.525134, 1.018440", \
                            "0.039717, 0.062772, 0.093577, 0.155216, 0.278514, 0.525136, 1.018440", \
                            "0.040224, 0.062756, 0.093578, 0.155220, 0.278507, 0.525135, 1.018430", \
                            "0.056700, 0.069026, 0.093801, 0.155219, 0.278516, 0.525135, 1.018430", \
                            "0.087683, 0.105213, 0.123107, 0.160881, 0.278511, 0.525131, 1.018430", \
                            "0.137581, 0.164757, 0.192175, 0.232866, 0.300507, 0.525122, 1.018420");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.041368, 0.059489, 0.087918, 0.164610, 0.386245, 0.890210, 1.904310", \
                            "0.046954, 0.065086, 0.093510, 0.170160, 0.392015, 0.896174, 1.910380", \
                            "0.059012, 0.077754, 0.105891, 0.182265, 0.404392, 0.908907, 1.923300", \
                            "0.072786, 0.101388, 0.134383, 0.209462, 0.432014, 0.937023, 1.951680", \
                            "0.084124, 0.129012, 0.181253, 0.273560, 0.495892, 1.001250, 2.015970", \
                            "0.088800, 0.160031, 0.244921, 0.396227, 0.642615, 1.146520, 2.160250", \
                            "0.089780, 0.205540, 0.346973, 0.599667, 0.956951, 1.459270, 2.468490");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.027013, 0.050417, 0.094205, 0.223714, 0.517772, 1.034870, 2.009150", \
                            "0.026540, 0.050012, 0.093704, 0.223318, 0.517737, 1.034880, 2.009150", \
                            "0.031318, 0.050398, 0.092648, 0.222669, 0.517757, 1.034900, 2.009150", \
                            "0.049124, 0.066389, 0.098850, 0.221336, 0.518132, 1.034990, 2.009150", \
                            "0.080162, 0.107239, 0.141828, 0.239971, 0.519156, 1.035240, 2.009160", \
                            "0.135401, 0.181544, 0.238896, 0.331652, 0.538929, 1.035560, 2.009160", \
                            "0.240367, 0.322193, 0.421712, 0.550489, 0.654000, 1.034990, 2.009150");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.107337, 0.143382, 0.190667, 0.284326, 0.470551, 0.841982, 1.583730", \
                            "0.116029, 0.152281, 0.199779, 0.293689, 0.480125, 0.851710, 1.593560", \
                            "0.134741, 0.171022, 0.218647, 0.312823, 0.499617, 0.871468, 1.613500", \
                            "0.173817, 0.209774, 0.257245, 0.351413, 0.538401, 0.910527, 1.652800", \
                            "0.253529, 0.289472, 0.336195, 0.429618, 0.616121, 0.988091, 1.730390", \
                            "0.384168, 0.436882, 0.494396, 0.588763, 0.773241, 1.143700, 1.885100", \
                            "0.581887, 0.660777, 0.747507, 0.885568, 1.091290, 1.457310, 2.195380");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.045180, 0.068269, 0.099118, 0.160862, 0.284337, 0.531191, 1.024700", \
                            "0.045200, 0.068299, 0.099123, 0.160860, 0.284336, 0.531190, 1.024700", \
                            "0.045202, 0.068306, 0.099135, 0.160855, 0.284335, 0.531193, 1.024700", \
                            "0.045183, 0.068305, 0.099135, 0.160867, 0.284335, 0.531187, 1.024700", \
                            "0.051778, 0.069358, 0.099112, 0.160863, 0.284331, 0.531187, 1.024690", \
                            "0.079856, 0.098443, 0.117341, 0.162830, 0.284330, 0.531187, 1.024690", \
                            "0.125051, 0.154067, 0.183043, 0.225673, 0.299852, 0.531177, 1.024680");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.056362, 0.078394, 0.113155, 0.204099, 0.438150, 0.943438, 1.957080", \
                            "0.061397, 0.083503, 0.118311, 0.209346, 0.443604, 0.949045, 1.962790", \
                            "0.071188, 0.093479, 0.128244, 0.219345, 0.454034, 0.959799, 1.973710", \
                            "0.085898, 0.113931, 0.150907, 0.242015, 0.477609, 0.983996, 1.998240", \
                            "0.103095, 0.145270, 0.196258, 0.297506, 0.535123, 1.042690, 2.057560", \
                            "0.114679, 0.185347, 0.269427, 0.418416, 0.673331, 1.182520, 2.198250", \
                            "0.120316, 0.240459, 0.386737, 0.638268, 0.976067, 1.490010, 2.506130");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.033292, 0.062200, 0.114565, 0.250317, 0.530951, 1.036160, 2.009160", \
                            "0.033032, 0.061881, 0.114165, 0.250131, 0.530956, 1.036160, 2.009160", \
                            "0.034393, 0.061373, 0.113425, 0.249796, 0.530994, 1.036170, 2.009160", \
                            "0.044546, 0.068951, 0.115666, 0.249324, 0.531302, 1.036210, 2.009160", \
                            "0.069539, 0.098069, 0.141770, 0.259366, 0.532431, 1.036360, 2.009160", \
                            "0.121156, 0.165988, 0.222299, 0.323068, 0.543380, 1.036590, 2.009160", \
                            "0.223068, 0.303189, 0.396038, 0.501795, 0.619296, 1.036420, 2.009160");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00638661, 0.00590552, 0.00516947, 0.0035918, 0.000337296, -0.00625254, -0.0194922", \
                            "0.00626298, 0.00578587, 0.00507282, 0.00352899, 0.000307244, -0.00625901, -0.0194833", \
                            "0.00619852, 0.00569399, 0.00497983, 0.00346043, 0.00027738, -0.0062545, -0.0194567", \
                            "0.00626195, 0.00570755, 0.00496026, 0.00342626, 0.000255813, -0.00624852, -0.019425", \
                            "0.0065363, 0.00591854, 0.00511577, 0.00352065, 0.000308439, -0.00620724, -0.0193759", \
                            "0.00715854, 0.00646855, 0.00559128, 0.0038959, 0.00057479, -0.00602855, -0.0192491", \
                            "0.00828472, 0.0075162, 0.00655581, 0.00473442, 0.00124663, -0.00553652, -0.0189126");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000281162, 0.000268403, 0.000269071, 0.00027217, 0.000259601, 0.00022646, 0.000175752", \
                            "0.000207223, 0.000212277, 0.000228097, 0.000245923, 0.000245, 0.00021866, 0.000172041", \
                            "0.000125451, 0.000138097, 0.00016746, 0.000203346, 0.00021955, 0.000204213, 0.000165149", \
                            "8.2907e-05, 7.64692e-05, 0.000106541, 0.000152512, 0.000184173, 0.000183818, 0.000153131", \
                            "0.000164695, 0.000110464, 0.000107132, 0.000132856, 0.00016105, 0.000167295, 0.000143763", \
                            "0.000542712, 0.000404245, 0.000324315, 0.000264274, 0.000227754, 0.000198868, 0.000159483", \
                            "0.00149, 0.00122414, 0.00102342, 0.000801982, 0.000591712, 0.000418431, 0.000283222");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00874023, 0.00816445, 0.00736912, 0.00574534, 0.00246305, -0.00412872, -0.0173627", \
                            "0.0086742, 0.00811724, 0.00734088, 0.00574015, 0.00247657, -0.00410277, -0.0173286", \
                            "0.00864021, 0.00808824, 0.00732563, 0.00574812, 0.00251604, -0.00404044, -0.0172497", \
                            "0.00869285, 0.00812428, 0.00735561, 0.00578638, 0.00257644, -0.00395286, -0.0171405", \
                            "0.00893112, 0.00832396, 0.00752124, 0.0059178, 0.00268969, -0.00383818, -0.017014", \
                            "0.00950121, 0.00884061, 0.007981, 0.00629962, 0.00298547, -0.0036117, -0.0168275", \
                            "0.0105386, 0.00982247, 0.00889891, 0.00711223, 0.0036512, -0.00310797, -0.0164634");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.000186709, 0.000186763, 0.000188642, 0.000187333, 0.000170435, 0.000134885, 8.31495e-05", \
                            "0.000122038, 0.000140589, 0.000156302, 0.00016775, 0.00015969, 0.000129644, 8.09664e-05", \
                            "3.18396e-05, 6.84641e-05, 0.000100912, 0.000130273, 0.000137996, 0.000117981, 7.502e-05", \
                            "-5.49232e-05, -2.07546e-05, 2.30252e-05, 7.18309e-05, 0.000100591, 9.70198e-05, 6.45595e-05", \
                            "-8.22077e-05, -7.21444e-05, -4.02183e-05, 9.88707e-06, 5.36927e-05, 6.80829e-05, 4.87601e-05", \
                            "8.60537e-05, 3.6847e-05, 2.15287e-05, 2.57695e-05, 4.41582e-05, 5.44156e-05, 3.94839e-05", \
                            "0.00075206, 0.000572947, 0.000448916, 0.000327389, 0.000227068, 0.000151994, 8.92258e-05");
                }
            }
        }
    }
    cell (tl_xor2_1) {
        area : 50.6736;
        cell_leakage_power : 5.7561;
        leakage_power () {
            when : "!A&!B";
            value : 4.94501;
        }
        leakage_power () {
            when : "!A&B";
            value : 8.16056;
        }
        leakage_power () {
            when : "A&!B";
            value : 5.64093;
        }
        leakage_power () {
            when : "A&B";
            value : 4.27792;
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
            capacitance : 0.004434;
            rise_capacitance : 0.004258;
            fall_capacitance : 0.004609;
        }
        pin (B) {
            direction : input;
            related_power_pin : PHI;
            related_ground_pin : PHIB;
            input_voltage : tolas_input;
            capacitance : 0.005018;
            rise_capacitance : 0.004913;
            fall_capacitance : 0.005122;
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
                    values ("0.424170, 0.482651, 0.557905, 0.703052, 0.982270, 1.519020, 2.550420", \
                            "0.429961, 0.488461, 0.563728, 0.708926, 0.988185, 1.524940, 2.556320", \
                            "0.444018, 0.502544, 0.577823, 0.723067, 1.002400, 1.539220, 2.570610", \
                            "0.477584, 0.536067, 0.611353, 0.756666, 1.036170, 1.573200, 2.604730", \
                            "0.556648, 0.615073, 0.690355, 0.835808, 1.115660, 1.653130, 2.684970", \
                            "0.729329, 0.787545, 0.862674, 1.007990, 1.287890, 1.825540, 2.857540", \
                            "1.060550, 1.118830, 1.193360, 1.337910, 1.616970, 2.154020, 3.185750");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.105229, 0.138495, 0.181627, 0.265211, 0.426753, 0.737938, 1.337860", \
                            "0.105206, 0.138478, 0.181615, 0.265205, 0.426746, 0.737930, 1.337860", \
                            "0.105190, 0.138456, 0.181601, 0.265194, 0.426741, 0.737927, 1.337850", \
                            "0.105177, 0.138447, 0.181593, 0.265195, 0.426743, 0.737922, 1.337840", \
                            "0.105194, 0.138474, 0.181620, 0.265222, 0.426751, 0.737906, 1.337800", \
                            "0.105616, 0.138827, 0.181904, 0.265447, 0.426914, 0.738013, 1.337840", \
                            "0.108111, 0.140857, 0.183671, 0.266777, 0.427956, 0.738838, 1.338500");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.441484, 0.470321, 0.506807, 0.578353, 0.708792, 0.945042, 1.426320", \
                            "0.450009, 0.478866, 0.515386, 0.587013, 0.717530, 0.953823, 1.435080", \
                            "0.468586, 0.497401, 0.533940, 0.605603, 0.736208, 0.972568, 1.453810", \
                            "0.504837, 0.533559, 0.570020, 0.641635, 0.772308, 1.008770, 1.490030", \
                            "0.573643, 0.602258, 0.638575, 0.710027, 0.840746, 1.077470, 1.558930", \
                            "0.709652, 0.738016, 0.774013, 0.845120, 0.976137, 1.213650, 1.695910", \
                            "0.970720, 1.000970, 1.038820, 1.112360, 1.245580, 1.485140, 1.969440");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.071157, 0.092725, 0.124589, 0.187412, 0.296224, 0.527460, 1.037800", \
                            "0.071157, 0.092727, 0.124587, 0.187405, 0.296203, 0.527454, 1.037800", \
                            "0.071159, 0.092722, 0.124585, 0.187387, 0.296163, 0.527437, 1.037800", \
                            "0.071152, 0.092716, 0.124575, 0.187355, 0.296103, 0.527410, 1.037800", \
                            "0.071151, 0.092714, 0.124558, 0.187336, 0.296067, 0.527386, 1.037810", \
                            "0.071238, 0.092759, 0.124513, 0.187410, 0.296237, 0.527436, 1.037880", \
                            "0.078331, 0.099856, 0.131336, 0.192924, 0.299447, 0.529061, 1.038800");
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
                    values ("0.157474, 0.194309, 0.242283, 0.336581, 0.523093, 0.894464, 1.635680", \
                            "0.165473, 0.202581, 0.250889, 0.345680, 0.532699, 0.904464, 1.645920", \
                            "0.183686, 0.220792, 0.269272, 0.364513, 0.552135, 0.924465, 1.666320", \
                            "0.222163, 0.259115, 0.307595, 0.403041, 0.591174, 0.964133, 1.706520", \
                            "0.299299, 0.336267, 0.384660, 0.480124, 0.668532, 1.042020, 1.784970", \
                            "0.438744, 0.485629, 0.539281, 0.635130, 0.823492, 1.197100, 1.940340", \
                            "0.660051, 0.728064, 0.805403, 0.932898, 1.135580, 1.509020, 2.251730");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.070394, 0.093409, 0.123898, 0.184450, 0.304732, 0.545064, 1.024960", \
                            "0.070388, 0.093416, 0.123899, 0.184453, 0.304736, 0.545071, 1.024960", \
                            "0.070394, 0.093424, 0.123883, 0.184459, 0.304746, 0.545078, 1.024970", \
                            "0.070438, 0.093405, 0.123913, 0.184470, 0.304759, 0.545087, 1.024980", \
                            "0.072061, 0.093689, 0.123922, 0.184491, 0.304772, 0.545096, 1.024990", \
                            "0.101970, 0.114248, 0.132849, 0.184812, 0.304768, 0.545084, 1.024970", \
                            "0.161317, 0.174578, 0.192626, 0.228259, 0.311982, 0.545052, 1.024950");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.085809, 0.110905, 0.148439, 0.234346, 0.421764, 0.825701, 1.686750", \
                            "0.091013, 0.116037, 0.153482, 0.239343, 0.426863, 0.830899, 1.692020", \
                            "0.102868, 0.127742, 0.165059, 0.250997, 0.438927, 0.843391, 1.704760", \
                            "0.131863, 0.155059, 0.191765, 0.277652, 0.466497, 0.872183, 1.734320", \
                            "0.180247, 0.213887, 0.255494, 0.339582, 0.530059, 0.938528, 1.802400", \
                            "0.245211, 0.298763, 0.364762, 0.479110, 0.673277, 1.086340, 1.952770", \
                            "0.343023, 0.429254, 0.535345, 0.715985, 0.981097, 1.399700, 2.266360");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.081909, 0.118654, 0.172550, 0.282838, 0.501275, 0.946521, 1.827400", \
                            "0.081212, 0.117944, 0.171983, 0.282552, 0.501326, 0.946658, 1.827530", \
                            "0.079187, 0.116600, 0.171068, 0.282297, 0.501680, 0.947084, 1.827780", \
                            "0.083355, 0.116343, 0.168912, 0.282126, 0.503064, 0.948474, 1.828350", \
                            "0.123394, 0.147023, 0.188293, 0.286614, 0.507100, 0.952506, 1.829890", \
                            "0.208657, 0.242920, 0.280272, 0.346752, 0.522603, 0.961079, 1.833020", \
                            "0.364501, 0.418382, 0.472232, 0.536887, 0.629965, 0.975387, 1.836890");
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
                    values ("0.329748, 0.390696, 0.468789, 0.618945, 0.906932, 1.459220, 2.518690", \
                            "0.336221, 0.397214, 0.475313, 0.625505, 0.913501, 1.465760, 2.525160", \
                            "0.350432, 0.411441, 0.489565, 0.639822, 0.927925, 1.480220, 2.539560", \
                            "0.383541, 0.444524, 0.522708, 0.673138, 0.961541, 1.514110, 2.573570", \
                            "0.461161, 0.521891, 0.599928, 0.750403, 1.039130, 1.592120, 2.651890", \
                            "0.622862, 0.682735, 0.760037, 0.909747, 1.197950, 1.750860, 2.810840", \
                            "0.923557, 0.983924, 1.060240, 1.208280, 1.494700, 2.046440, 3.106090");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.098800, 0.132404, 0.176387, 0.262042, 0.427871, 0.747496, 1.363990", \
                            "0.098765, 0.132377, 0.176360, 0.262037, 0.427859, 0.747487, 1.363990", \
                            "0.098683, 0.132319, 0.176314, 0.261985, 0.427829, 0.747460, 1.363960", \
                            "0.098573, 0.132248, 0.176257, 0.261946, 0.427770, 0.747394, 1.363890", \
                            "0.098700, 0.132312, 0.176330, 0.261985, 0.427787, 0.747377, 1.363850", \
                            "0.100629, 0.133585, 0.177299, 0.262769, 0.428415, 0.747885, 1.364270", \
                            "0.113594, 0.141281, 0.182175, 0.265975, 0.430683, 0.749670, 1.365750");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.397040, 0.425092, 0.460444, 0.530224, 0.660691, 0.896492, 1.376440", \
                            "0.401800, 0.429846, 0.465198, 0.534982, 0.665549, 0.901426, 1.381450", \
                            "0.415214, 0.443208, 0.478524, 0.548285, 0.678912, 0.914845, 1.394920", \
                            "0.446766, 0.474653, 0.509865, 0.579525, 0.710168, 0.946162, 1.426300", \
                            "0.514445, 0.542183, 0.577212, 0.646653, 0.777320, 1.013510, 1.493840", \
                            "0.653887, 0.681365, 0.716070, 0.785170, 0.916129, 1.153010, 1.634080", \
                            "0.911578, 0.942759, 0.980704, 1.053930, 1.189080, 1.428520, 1.911750");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.070176, 0.090866, 0.121862, 0.185606, 0.295609, 0.524812, 1.034440", \
                            "0.070122, 0.090762, 0.121701, 0.185493, 0.295562, 0.524779, 1.034510", \
                            "0.070069, 0.090683, 0.121584, 0.185383, 0.295487, 0.524723, 1.034560", \
                            "0.070021, 0.090616, 0.121476, 0.185250, 0.295358, 0.524614, 1.034580", \
                            "0.069974, 0.090557, 0.121367, 0.185101, 0.295208, 0.524467, 1.034560", \
                            "0.070140, 0.090615, 0.121281, 0.185070, 0.295339, 0.524464, 1.034660", \
                            "0.084716, 0.104555, 0.134128, 0.196071, 0.302445, 0.527780, 1.036490");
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
                    values ("0.184925, 0.220913, 0.267990, 0.360854, 0.544839, 0.910949, 1.641750", \
                            "0.193862, 0.230050, 0.277350, 0.370535, 0.554819, 0.921151, 1.652120", \
                            "0.212987, 0.249386, 0.296945, 0.390498, 0.575222, 0.941948, 1.673180", \
                            "0.252039, 0.288491, 0.336215, 0.430121, 0.615382, 0.982671, 1.714330", \
                            "0.329804, 0.366250, 0.414018, 0.508119, 0.693765, 1.061630, 1.793830", \
                            "0.479635, 0.521075, 0.570062, 0.664121, 0.849753, 1.217780, 1.950250", \
                            "0.720818, 0.781076, 0.851194, 0.969640, 1.163510, 1.531120, 2.262990");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.076256, 0.098596, 0.128268, 0.187367, 0.305000, 0.540024, 1.009580", \
                            "0.076271, 0.098622, 0.128277, 0.187374, 0.305016, 0.540034, 1.009590", \
                            "0.076282, 0.098623, 0.128303, 0.187399, 0.305031, 0.540044, 1.009600", \
                            "0.076312, 0.098646, 0.128311, 0.187421, 0.305064, 0.540058, 1.009610", \
                            "0.076434, 0.098657, 0.128330, 0.187438, 0.305066, 0.540055, 1.009600", \
                            "0.094994, 0.108886, 0.131606, 0.187382, 0.305026, 0.539991, 1.009530", \
                            "0.147777, 0.163784, 0.183718, 0.220896, 0.308860, 0.539795, 1.009370");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.116117, 0.145968, 0.188879, 0.280567, 0.473310, 0.883673, 1.748200", \
                            "0.121013, 0.150824, 0.193746, 0.285516, 0.478400, 0.888883, 1.753470", \
                            "0.130553, 0.160386, 0.203375, 0.295429, 0.488699, 0.899544, 1.764350", \
                            "0.152848, 0.182419, 0.225537, 0.318160, 0.512447, 0.924383, 1.789890", \
                            "0.199287, 0.234528, 0.280246, 0.373689, 0.570514, 0.985432, 1.852800", \
                            "0.274422, 0.326961, 0.391062, 0.504195, 0.707243, 1.128230, 1.999250", \
                            "0.387971, 0.475341, 0.579715, 0.749637, 1.003710, 1.435070, 2.310380");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.101520, 0.141001, 0.194793, 0.301954, 0.516883, 0.959301, 1.833230", \
                            "0.100977, 0.140543, 0.194465, 0.301853, 0.516913, 0.959336, 1.833250", \
                            "0.099932, 0.139773, 0.194014, 0.301815, 0.517139, 0.959555, 1.833340", \
                            "0.100508, 0.138809, 0.193160, 0.302161, 0.518142, 0.960461, 1.833670", \
                            "0.123721, 0.155622, 0.203463, 0.305146, 0.521583, 0.963466, 1.834770", \
                            "0.194572, 0.227855, 0.267210, 0.343982, 0.533047, 0.970427, 1.837240", \
                            "0.344943, 0.389421, 0.431363, 0.487857, 0.604963, 0.981955, 1.840590");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0108849, 0.0103111, 0.00954838, 0.00803368, 0.00505341, -0.000834054, -0.0126696", \
                            "0.0108436, 0.0102678, 0.00950753, 0.00799354, 0.00501615, -0.00086969, -0.012704", \
                            "0.0107953, 0.0102201, 0.00946091, 0.00794909, 0.0049717, -0.000908023, -0.012735", \
                            "0.0107435, 0.0101679, 0.00940639, 0.00789636, 0.00492923, -0.000939149, -0.0127465", \
                            "0.0107037, 0.0101251, 0.00936394, 0.00786093, 0.00491162, -0.0009285, -0.0127011", \
                            "0.0109016, 0.0103144, 0.00954651, 0.00803901, 0.00509168, -0.000734943, -0.0124735", \
                            "0.0116613, 0.0110484, 0.0102535, 0.0087116, 0.00572035, -0.000139749, -0.0118635");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0184532, 0.0184449, 0.0185076, 0.0186419, 0.018781, 0.0188351, 0.0188068", \
                            "0.0184098, 0.018401, 0.018467, 0.0186043, 0.0187466, 0.0188029, 0.0187719", \
                            "0.0183657, 0.018356, 0.0184198, 0.0185629, 0.0187135, 0.0187741, 0.0187408", \
                            "0.0183415, 0.0183284, 0.018391, 0.0185323, 0.0186919, 0.0187628, 0.0187307", \
                            "0.0183346, 0.018318, 0.0183734, 0.0185084, 0.0186747, 0.0187697, 0.0187536", \
                            "0.0183896, 0.0183555, 0.0183915, 0.0185051, 0.0186816, 0.0188336, 0.018875", \
                            "0.0187584, 0.0187011, 0.0187156, 0.0188051, 0.0189826, 0.0191957, 0.0193278");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0141234, 0.0136693, 0.0129966, 0.0115689, 0.00861692, 0.00263173, -0.00944394", \
                            "0.013988, 0.0135532, 0.0129093, 0.0115214, 0.00860861, 0.00265241, -0.00940455", \
                            "0.0138682, 0.0134331, 0.0128036, 0.0114502, 0.00858534, 0.00267287, -0.00935276", \
                            "0.0137923, 0.0133433, 0.0127122, 0.0113743, 0.00854923, 0.00268554, -0.00929779", \
                            "0.0137792, 0.0133105, 0.0126644, 0.0113217, 0.00851337, 0.00268856, -0.00925085", \
                            "0.013994, 0.0134762, 0.0127869, 0.0113949, 0.00854785, 0.00271567, -0.00920376", \
                            "0.0148883, 0.0142799, 0.0134965, 0.0119695, 0.0089725, 0.00300459, -0.0090016");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00251329, 0.0025146, 0.00251946, 0.00253099, 0.00255151, 0.00257874, 0.00261608", \
                            "0.00239173, 0.0023991, 0.00240606, 0.00242271, 0.00244683, 0.00247887, 0.0025199", \
                            "0.00224636, 0.00226257, 0.00228091, 0.00230841, 0.00234411, 0.00238005, 0.00242297", \
                            "0.00212072, 0.00214159, 0.00216544, 0.00220396, 0.00225097, 0.00229698, 0.00234418", \
                            "0.00208567, 0.00209228, 0.0021085, 0.00214186, 0.00218876, 0.00223927, 0.00229032", \
                            "0.00230847, 0.0022732, 0.0022485, 0.00223151, 0.00223545, 0.0022542, 0.00228442", \
                            "0.00311769, 0.00300899, 0.00290207, 0.00276244, 0.00261994, 0.00250189, 0.00242625");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0068835, 0.00633258, 0.00559473, 0.00410946, 0.00116412, -0.00470119, -0.0165954", \
                            "0.00685655, 0.00630817, 0.00557004, 0.00408602, 0.0011423, -0.00472426, -0.016619", \
                            "0.00680343, 0.00625606, 0.0055201, 0.00404203, 0.00110245, -0.00475998, -0.0166465", \
                            "0.00673901, 0.00619182, 0.00545983, 0.00398967, 0.00106863, -0.00477291, -0.0166401", \
                            "0.00678556, 0.0062277, 0.00549012, 0.00402303, 0.00111818, -0.0046951, -0.0165231", \
                            "0.00720818, 0.00661601, 0.0058468, 0.00434353, 0.00140791, -0.0044142, -0.0162134", \
                            "0.00826895, 0.00762177, 0.00679795, 0.00521818, 0.0021922, -0.00370335, -0.0155004");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0172359, 0.0171828, 0.0172124, 0.0173063, 0.0174171, 0.0174837, 0.0174968", \
                            "0.0171385, 0.0170842, 0.0171126, 0.0172111, 0.0173282, 0.0174002, 0.0174169", \
                            "0.0170534, 0.0169982, 0.0170288, 0.017128, 0.0172499, 0.0173281, 0.0173478", \
                            "0.0170316, 0.0169729, 0.0170008, 0.0171007, 0.0172295, 0.0173187, 0.0173448", \
                            "0.0171187, 0.0170534, 0.0170729, 0.0171654, 0.0173036, 0.0174164, 0.0174608", \
                            "0.017363, 0.0172811, 0.0172797, 0.0173565, 0.017507, 0.0176705, 0.0177684", \
                            "0.0180203, 0.0178978, 0.0178585, 0.0178891, 0.0180124, 0.0182006, 0.01836");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.0165303, 0.016011, 0.0152973, 0.0138375, 0.0108783, 0.00490694, -0.00712016", \
                            "0.0164725, 0.0159727, 0.0152775, 0.0138411, 0.0109039, 0.00495016, -0.00706632", \
                            "0.016423, 0.0159371, 0.0152613, 0.0138555, 0.0109536, 0.00503029, -0.00696405", \
                            "0.0163905, 0.0159099, 0.0152468, 0.0138677, 0.0110069, 0.00512755, -0.00683331", \
                            "0.0163885, 0.0159036, 0.0152397, 0.0138719, 0.0110385, 0.00520308, -0.00671404", \
                            "0.0165683, 0.0160523, 0.0153608, 0.0139623, 0.0111068, 0.00527298, -0.00662308", \
                            "0.0173435, 0.0167645, 0.0160045, 0.014503, 0.0115225, 0.00557153, -0.00640157");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
                    values ("0.00330008, 0.00330172, 0.00330262, 0.00331069, 0.00331814, 0.00332636, 0.00333901", \
                            "0.00323817, 0.00324561, 0.00325254, 0.00326646, 0.0032792, 0.0032912, 0.00330599", \
                            "0.00315211, 0.00317012, 0.00318497, 0.00321229, 0.00323581, 0.00325707, 0.00327528", \
                            "0.00303952, 0.00306781, 0.00309769, 0.00313983, 0.00318187, 0.00321727, 0.00324725", \
                            "0.00294563, 0.0029756, 0.00300863, 0.00305889, 0.00311964, 0.00317504, 0.00322017", \
                            "0.00300485, 0.00300808, 0.00301926, 0.00304669, 0.00309741, 0.00315401, 0.00320533", \
                            "0.003499, 0.0034417, 0.00339013, 0.00333159, 0.00328753, 0.00326691, 0.00326791");
                }
            }
        }
    }
}
