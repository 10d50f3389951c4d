library ("vela_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    comment : "written by vela lib from sky130_fd_sc_hd__dfxtp_1; header attributes from the kit's sky130_fd_sc_hd__tt_025C_1v80";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    default_max_transition : 1.5;
    in_place_swap_mode : match_footprint;
    lu_table_template ("vela_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vela_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("vela_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    power_lut_template ("vela_power_output") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("vela_power_input") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vela_driver_waveform") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("vela_driver_waveform") {
        driver_waveform_name : "ramp";
        index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.004166667, 0.008333333", \
                "0, 0.01078058, 0.02156117", \
                "0, 0.02789304, 0.05578608", \
                "0, 0.07216878, 0.1443376", \
                "0, 0.1867252, 0.3734504", \
                "0, 0.4831216, 0.9662432", \
                "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_footprint : "sky130_fd_sc_hd__dfxtp";
        cell_leakage_power : 0.05892872;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.06157417;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.06432899;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.05360703;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.05620644;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.05778053;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.06160916;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.0563271;
        }
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.05999638;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "true";
            capacitance : 0.002036753;
            rise_capacitance : 0.002036805;
            fall_capacitance : 0.002036702;
            max_transition : 1.5;
            internal_power () {
                rise_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.01932406, 0.01927322, 0.01915198, 0.01883965, 0.01838621, 0.01820746, 0.01883289");
                }
                fall_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.0233717, 0.02324377, 0.02302214, 0.02274258, 0.02242971, 0.02231501, 0.02295695");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("vela_pulse") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.161159, 0.165412, 0.180665, 0.215918, 0.260671, 0.309424, 0.360177, 0.40993, 0.453183");
                }
                fall_constraint ("vela_pulse") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.23441, 0.239075, 0.25874, 0.312405, 0.39357, 0.491235, 0.6079, 0.748065, 0.91873");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.001828402;
            rise_capacitance : 0.001828289;
            fall_capacitance : 0.001828514;
            max_transition : 1.5;
            internal_power () {
                rise_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.0134588, 0.01339997, 0.01332632, 0.01323833, 0.01311642, 0.01310778, 0.01363508");
                }
                fall_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.01739681, 0.01728783, 0.01715759, 0.01701409, 0.01691214, 0.01699429, 0.01767041");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.0736618, 0.0889042, 0.108147, 0.13089, 0.156133, 0.182376, 0.209619, 0.234862, 0.257105", \
                            "0.0557374, 0.0711777, 0.090618, 0.113558, 0.138998, 0.165438, 0.192378, 0.217818, 0.239258", \
                            "0.0374209, 0.0530196, 0.0721183, 0.094717, 0.118316, 0.143915, 0.170014, 0.194613, 0.215212", \
                            "0.0218401, 0.0373416, 0.0563431, 0.0778446, 0.100846, 0.124847, 0.148848, 0.172349, 0.19135", \
                            "0.00962588, 0.0251481, 0.0436703, 0.0646925, 0.0867149, 0.109737, 0.132259, 0.154281, 0.171803", \
                            "-0.000301236, 0.0149046, 0.0331104, 0.0538162, 0.075522, 0.0972279, 0.119434, 0.13964, 0.155846", \
                            "-0.00774633, 0.00704588, 0.0253381, 0.0451303, 0.0664225, 0.0877148, 0.109007, 0.128799, 0.144091", \
                            "-0.0113039, 0.00352278, 0.0213495, 0.0406762, 0.0615029, 0.0823296, 0.103156, 0.121982, 0.136308", \
                            "-0.00769332, 0.0066366, 0.0239665, 0.0427964, 0.0636263, 0.0839561, 0.103786, 0.122116, 0.135946");
                }
                ocv_sigma_rise_constraint ("vela_constraint") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.005524865, 0.01790599, 0.07446847", \
                            "0.0180138, 0.02448287, 0.07618852", \
                            "0.07771065, 0.08017438, 0.1088464");
                }
                ocv_sigma_rise_constraint ("vela_constraint") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.005427767, 0.01778304, 0.07719222", \
                            "0.0174676, 0.02444414, 0.07876893", \
                            "0.07299895, 0.07576527, 0.106757");
                }
                fall_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.114521, 0.131863, 0.159205, 0.199047, 0.254389, 0.327731, 0.420073, 0.532915, 0.668757", \
                            "0.0983803, 0.115642, 0.142904, 0.182666, 0.238428, 0.31169, 0.403952, 0.516214, 0.652476", \
                            "0.080068, 0.0971296, 0.124691, 0.164252, 0.219813, 0.292874, 0.383935, 0.495496, 0.631557", \
                            "0.0580833, 0.0752026, 0.102322, 0.141941, 0.19706, 0.269179, 0.360298, 0.471417, 0.607536", \
                            "0.034734, 0.0516013, 0.0789686, 0.118336, 0.173203, 0.24457, 0.334937, 0.445804, 0.582171", \
                            "0.00977526, 0.0268446, 0.0544139, 0.0939832, 0.148052, 0.218621, 0.30819, 0.419259, 0.555328", \
                            "-0.0167584, 0.00107534, 0.0294091, 0.0687429, 0.122077, 0.191911, 0.281245, 0.391579, 0.527413", \
                            "-0.0423498, -0.0240974, 0.004155, 0.0439074, 0.0971598, 0.166412, 0.254664, 0.364416, 0.500168", \
                            "-0.0639395, -0.0457562, -0.0175729, 0.0221104, 0.0752937, 0.143977, 0.23166, 0.340843, 0.476026");
                }
                ocv_sigma_fall_constraint ("vela_constraint") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.008800435, 0.0101515, 0.02489877", \
                            "0.01925745, 0.02008314, 0.03048566", \
                            "0.0780345, 0.07868003, 0.08280441");
                }
                ocv_sigma_fall_constraint ("vela_constraint") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.009276247, 0.009893667, 0.02632246", \
                            "0.01889228, 0.01944991, 0.03113565", \
                            "0.07478158, 0.07488497, 0.07922072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("-0.0314037, -0.0466057, -0.0653077, -0.0855099, -0.105712, -0.125414, -0.143616, -0.158818, -0.16602", \
                            "-0.0181769, -0.0336488, -0.0526207, -0.0720926, -0.0915643, -0.111536, -0.129508, -0.14448, -0.152452", \
                            "-0.00522614, -0.0207219, -0.0392177, -0.0587135, -0.0777093, -0.0967051, -0.114701, -0.129197, -0.137193", \
                            "0.00630725, -0.00901154, -0.0273303, -0.0461491, -0.0654679, -0.0842868, -0.101606, -0.115925, -0.124244", \
                            "0.0166414, 0.00171817, -0.0162051, -0.0351284, -0.0540517, -0.072975, -0.0903981, -0.104321, -0.112744", \
                            "0.0254946, 0.0107873, -0.00692, -0.0256273, -0.0448346, -0.0630419, -0.0802492, -0.0944562, -0.102663", \
                            "0.0319069, 0.0171498, -0.0001073, -0.0188644, -0.0376215, -0.0563786, -0.0731357, -0.0873929, -0.09565", \
                            "0.0331952, 0.0187797, 0.0023642, -0.0165513, -0.0354668, -0.0538823, -0.0712978, -0.0852132, -0.0936287", \
                            "0.0271549, 0.0131469, -0.0033611, -0.0213691, -0.0403771, -0.0593851, -0.0763931, -0.090401, -0.098909");
                }
                ocv_sigma_rise_constraint ("vela_constraint") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.003313011, 0.01719582, 0.0764306", \
                            "0.0166104, 0.02445286, 0.07798942", \
                            "0.06913106, 0.0719275, 0.1025555");
                }
                ocv_sigma_rise_constraint ("vela_constraint") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.003540497, 0.01705083, 0.07210106", \
                            "0.01741187, 0.0232081, 0.07432954", \
                            "0.07350476, 0.07524524, 0.1026434");
                }
                fall_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("-0.0335542, -0.050712, -0.0783698, -0.117028, -0.168186, -0.230344, -0.305002, -0.39416, -0.500318", \
                            "-0.0200722, -0.0368941, -0.064216, -0.102538, -0.15386, -0.216682, -0.292004, -0.381826, -0.489648", \
                            "-0.00325781, -0.0200484, -0.046839, -0.0851296, -0.13592, -0.19971, -0.276, -0.36829, -0.47958", \
                            "0.0180432, 0.000542159, -0.0264589, -0.06446, -0.115461, -0.178962, -0.256963, -0.350964, -0.465465", \
                            "0.0413802, 0.0232586, -0.004863, -0.0429846, -0.0941062, -0.157728, -0.23585, -0.331472, -0.448094", \
                            "0.0658009, 0.0470193, 0.0187377, -0.0200439, -0.0708255, -0.135107, -0.213389, -0.310171, -0.427953", \
                            "0.090035, 0.071344, 0.043153, 0.003962, -0.047229, -0.11142, -0.190611, -0.287302, -0.406493", \
                            "0.112622, 0.0940119, 0.0659018, 0.0267917, -0.0243184, -0.0889285, -0.167539, -0.26465, -0.384761", \
                            "0.130783, 0.112663, 0.085043, 0.046423, -0.004197, -0.068817, -0.147937, -0.245057, -0.365677");
                }
                ocv_sigma_fall_constraint ("vela_constraint") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.004434219, 0.006466306, 0.02535196", \
                            "0.0158737, 0.0163906, 0.02882126", \
                            "0.0680565, 0.06739167, 0.06770076");
                }
                ocv_sigma_fall_constraint ("vela_constraint") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.309878, 1.5");
                    index_2 ("0.005, 0.309878, 1.5");
                    values ("0.004440203, 0.006574313, 0.02366047", \
                            "0.01698168, 0.01750179, 0.02746885", \
                            "0.07270802, 0.07265113, 0.07380172");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.162058;
            max_transition : 1.715181;
            internal_power () {
                related_pin : "CLK";
                rise_power ("vela_power_output") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.03745033, 0.0375251, 0.03766972, 0.03792291, 0.03820793, 0.03838801, 0.03837632", \
                            "0.03740362, 0.0374777, 0.03762308, 0.0378753, 0.03815873, 0.03833955, 0.038328", \
                            "0.03729483, 0.03736834, 0.03751124, 0.03776121, 0.03804591, 0.03822686, 0.03821636", \
                            "0.0369884, 0.03705972, 0.03719797, 0.03744767, 0.03772907, 0.03791203, 0.03790525", \
                            "0.03647921, 0.03654462, 0.03667915, 0.03692591, 0.03720751, 0.03739263, 0.03738922", \
                            "0.03622494, 0.03628952, 0.03642285, 0.0366585, 0.03693575, 0.03713034, 0.03715354", \
                            "0.0367588, 0.03682255, 0.03694925, 0.03718282, 0.03745261, 0.03765417, 0.03772467");
                }
                fall_power ("vela_power_output") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.04250993, 0.04240922, 0.04216192, 0.0417926, 0.04170758, 0.04178869, 0.04183815", \
                            "0.0424783, 0.0423724, 0.04211713, 0.04174216, 0.04165487, 0.04173604, 0.04178569", \
                            "0.04239483, 0.04228036, 0.04200721, 0.04161512, 0.04152392, 0.04160425, 0.04165305", \
                            "0.04210532, 0.04197303, 0.04168292, 0.04127374, 0.04117885, 0.04125448, 0.04130401", \
                            "0.04162582, 0.0414961, 0.0412032, 0.04081498, 0.04072582, 0.0407998, 0.0408458", \
                            "0.0414503, 0.04132753, 0.04105724, 0.04069367, 0.04061367, 0.0406847, 0.04072889", \
                            "0.04220977, 0.0420894, 0.04182485, 0.04146595, 0.04138065, 0.04144466, 0.04148401");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("vela_delay") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.2696797, 0.2769546, 0.2941556, 0.3366156, 0.4454773, 0.7278284, 1.465781", \
                            "0.2725544, 0.2798293, 0.297031, 0.3394882, 0.4483453, 0.7306921, 1.468646", \
                            "0.2800559, 0.2873268, 0.304525, 0.3469585, 0.4558101, 0.7381607, 1.476111", \
                            "0.2996216, 0.3068874, 0.3240548, 0.3664899, 0.4753134, 0.7576327, 1.495583", \
                            "0.3438852, 0.351132, 0.3682862, 0.4106818, 0.5194713, 0.8017638, 1.539682", \
                            "0.4115368, 0.41878, 0.4359375, 0.478296, 0.5870436, 0.8693138, 1.607238", \
                            "0.4939792, 0.5012446, 0.5184026, 0.5607313, 0.6694421, 0.9517126, 1.689634");
                }
                ocv_sigma_cell_rise ("vela_delay") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.007793785, 0.007811497, 0.007873527, 0.008034444, 0.009011637, 0.01352174, 0.02883751", \
                            "0.007895206, 0.007922624, 0.007989123, 0.008148988, 0.009110072, 0.01358867, 0.02887355", \
                            "0.008186752, 0.008215054, 0.008279762, 0.00843833, 0.009366923, 0.0137752, 0.02895394", \
                            "0.009098712, 0.009134799, 0.009180734, 0.009350052, 0.0102172, 0.01434973, 0.02928628", \
                            "0.01446834, 0.01446785, 0.01449506, 0.01461644, 0.01517504, 0.01821766, 0.03135211", \
                            "0.0317416, 0.03174399, 0.03177967, 0.03183285, 0.0320801, 0.03367783, 0.04243382", \
                            "0.07426865, 0.07427746, 0.07424505, 0.0742557, 0.07435925, 0.07511927, 0.07964249");
                }
                ocv_sigma_cell_rise ("vela_delay") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.00883899, 0.008848132, 0.008880326, 0.008977944, 0.009800557, 0.01434454, 0.03086369", \
                            "0.008940726, 0.008949409, 0.00897323, 0.009080499, 0.009898348, 0.0144077, 0.03089055", \
                            "0.009214848, 0.009217889, 0.009236073, 0.009372099, 0.01017331, 0.01459181, 0.03098178", \
                            "0.0100636, 0.01006909, 0.01014011, 0.01024064, 0.0110004, 0.01520944, 0.03123606", \
                            "0.01489621, 0.01494136, 0.01499058, 0.01509117, 0.01563725, 0.01885907, 0.03316428", \
                            "0.03267585, 0.03269245, 0.0326903, 0.03273773, 0.03302079, 0.03461507, 0.04391696", \
                            "0.07789586, 0.07789472, 0.07795123, 0.07798254, 0.07810512, 0.07873765, 0.08304506");
                }
                rise_transition ("vela_delay") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.02565022, 0.03324627, 0.0539362, 0.1109145, 0.2633539, 0.6640965, 1.715181", \
                            "0.02565517, 0.03324652, 0.05393895, 0.1109119, 0.2633515, 0.6640974, 1.715181", \
                            "0.02565977, 0.03324742, 0.0539393, 0.1109151, 0.263366, 0.6640967, 1.715181", \
                            "0.02564512, 0.0332508, 0.05393875, 0.1109147, 0.2633628, 0.6640974, 1.715181", \
                            "0.02565947, 0.03325926, 0.05394021, 0.1109173, 0.2633541, 0.6640985, 1.71518", \
                            "0.02571013, 0.03329254, 0.05396863, 0.1109171, 0.2633667, 0.6640973, 1.71518", \
                            "0.0258071, 0.03337587, 0.05400886, 0.1109466, 0.2633757, 0.6641014, 1.715181");
                }
                ocv_sigma_rise_transition ("vela_delay") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.0003876453, 0.0005272904, 0.001012754, 0.002315645, 0.005599933, 0.01426801, 0.03694116", \
                            "0.0003887937, 0.0005208444, 0.001035585, 0.002295263, 0.005621297, 0.01426691, 0.03694255", \
                            "0.0004027556, 0.0005300045, 0.001048314, 0.002300718, 0.005641002, 0.01426805, 0.03694133", \
                            "0.0003801194, 0.0005264908, 0.001005338, 0.002300669, 0.005638232, 0.01426834, 0.03694075", \
                            "0.000375541, 0.0005371627, 0.001059634, 0.002311609, 0.00560351, 0.01427226, 0.03693891", \
                            "0.000425301, 0.0005248192, 0.001023915, 0.002315406, 0.005621767, 0.01427004, 0.0369378", \
                            "0.0003762806, 0.0005160676, 0.000990638, 0.002330406, 0.005624559, 0.01427723, 0.03694282");
                }
                ocv_sigma_rise_transition ("vela_delay") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.0004044761, 0.0005709237, 0.001044842, 0.002481069, 0.006076509, 0.01539608, 0.03984467", \
                            "0.000393715, 0.0005654472, 0.001054105, 0.002494601, 0.006062226, 0.01539381, 0.03984127", \
                            "0.0004002503, 0.0005744601, 0.001073256, 0.002488936, 0.006049337, 0.01539293, 0.03984247", \
                            "0.0004198494, 0.0005667516, 0.001094004, 0.00247841, 0.006053699, 0.01539241, 0.03984508", \
                            "0.0004029897, 0.0005597637, 0.001030453, 0.002485153, 0.006064651, 0.01538871, 0.03984684", \
                            "0.0003987308, 0.0005339867, 0.001067564, 0.002443242, 0.006050249, 0.01539351, 0.03984798", \
                            "0.0003872887, 0.000565637, 0.00106817, 0.002454317, 0.006052792, 0.01539106, 0.03984497");
                }
                cell_fall ("vela_delay") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.2847361, 0.2901421, 0.3014353, 0.3242354, 0.3738917, 0.4971783, 0.8190669", \
                            "0.2876747, 0.2930611, 0.3043249, 0.3270943, 0.376738, 0.5000225, 0.8219073", \
                            "0.2952805, 0.3006414, 0.3118375, 0.3344968, 0.3841114, 0.5073982, 0.8292811", \
                            "0.3147845, 0.3200582, 0.3311601, 0.3537159, 0.4032833, 0.5265542, 0.8484457", \
                            "0.3579654, 0.3632283, 0.3742165, 0.3967485, 0.4463069, 0.5695882, 0.8914571", \
                            "0.4226113, 0.4278786, 0.4389697, 0.4615734, 0.5111767, 0.6344553, 0.9563368", \
                            "0.499261, 0.5045474, 0.5156577, 0.5383016, 0.5879045, 0.7111721, 1.033052");
                }
                ocv_sigma_cell_fall ("vela_delay") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.006012636, 0.006045538, 0.00615713, 0.006429349, 0.007395788, 0.01109267, 0.02294568", \
                            "0.006139067, 0.006170595, 0.006271603, 0.006554857, 0.007495537, 0.01116982, 0.02298241", \
                            "0.006522837, 0.00656444, 0.006657674, 0.006871934, 0.007798774, 0.01138806, 0.02309094", \
                            "0.007654876, 0.007684597, 0.007788622, 0.007995092, 0.00880265, 0.01210163, 0.02345973", \
                            "0.01351758, 0.01354871, 0.01357467, 0.0137024, 0.0142084, 0.01651104, 0.02605587", \
                            "0.03110321, 0.03111796, 0.03110982, 0.03117901, 0.03142457, 0.03259037, 0.03855429", \
                            "0.07333588, 0.07333542, 0.07335873, 0.07339004, 0.07346394, 0.07395215, 0.07695551");
                }
                ocv_sigma_cell_fall ("vela_delay") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.006627686, 0.0066596, 0.006755589, 0.00697587, 0.007964462, 0.01207936, 0.0256899", \
                            "0.006797426, 0.006814665, 0.00692199, 0.007120041, 0.00808601, 0.01214388, 0.02572378", \
                            "0.007186581, 0.007211673, 0.007265167, 0.007511619, 0.008424262, 0.01236679, 0.02583663", \
                            "0.008358318, 0.008394803, 0.008400744, 0.00860145, 0.009433374, 0.01306406, 0.02614429", \
                            "0.013889, 0.01389408, 0.01397125, 0.01406044, 0.01457404, 0.01709639, 0.02834303", \
                            "0.03211841, 0.03214066, 0.03217322, 0.03221183, 0.03242268, 0.03357235, 0.04024467", \
                            "0.07716503, 0.07718169, 0.07718837, 0.07719283, 0.07729392, 0.07780588, 0.08072037");
                }
                fall_transition ("vela_delay") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.01826269, 0.02197109, 0.03083124, 0.05260903, 0.1103699, 0.2691599, 0.6921147", \
                            "0.0182633, 0.02197092, 0.0308273, 0.0525988, 0.1103701, 0.2691558, 0.6921182", \
                            "0.01826348, 0.0219705, 0.03083308, 0.05259933, 0.1103707, 0.2691531, 0.6921148", \
                            "0.01826109, 0.02196953, 0.03082121, 0.05260572, 0.1103728, 0.269156, 0.6921132", \
                            "0.01826757, 0.021971, 0.03081977, 0.0525951, 0.1103695, 0.2691564, 0.6921126", \
                            "0.0182706, 0.02198988, 0.0308306, 0.05258787, 0.110377, 0.2691589, 0.6921188", \
                            "0.01828576, 0.02199987, 0.03084321, 0.05262106, 0.1103686, 0.2691609, 0.6921138");
                }
                ocv_sigma_fall_transition ("vela_delay") {
                    sigma_type : "early";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.000289365, 0.0003670506, 0.0006707317, 0.001571132, 0.004052817, 0.01065713, 0.02764722", \
                            "0.0002885788, 0.0003666975, 0.0006715074, 0.001521303, 0.004019422, 0.01064547, 0.02765317", \
                            "0.000291865, 0.000364224, 0.0006758257, 0.001527425, 0.004015062, 0.01064065, 0.02764305", \
                            "0.0002907486, 0.00036265, 0.0006543311, 0.001524403, 0.004046996, 0.01066345, 0.02763909", \
                            "0.0002994271, 0.0003679925, 0.000646902, 0.001497362, 0.004036011, 0.01066191, 0.02763965", \
                            "0.0002934403, 0.0003772238, 0.0006625707, 0.001531759, 0.004054918, 0.01064912, 0.02765107", \
                            "0.0002936029, 0.0003740086, 0.0006688541, 0.001536879, 0.004025192, 0.01065168, 0.02764316");
                }
                ocv_sigma_fall_transition ("vela_delay") {
                    sigma_type : "late";
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    index_2 ("0.0005, 0.001310449, 0.003434553, 0.009001611, 0.0235923, 0.06183301, 0.162058");
                    values ("0.0003200718, 0.0004410818, 0.0007669836, 0.001735566, 0.004584268, 0.01212613, 0.03146808", \
                            "0.0003180366, 0.0004379371, 0.0007744702, 0.001787547, 0.004577463, 0.01214587, 0.03145821", \
                            "0.0003195311, 0.0004206761, 0.0007675539, 0.001776228, 0.00456931, 0.01215093, 0.03147065", \
                            "0.0003194982, 0.00044006, 0.0007865529, 0.001772146, 0.004556808, 0.01214051, 0.03147476", \
                            "0.0003099712, 0.0004333076, 0.0007875811, 0.001813889, 0.004571414, 0.01214016, 0.03147364", \
                            "0.0003190991, 0.0004135279, 0.0007775816, 0.001784439, 0.004549027, 0.012142, 0.03146674", \
                            "0.0003194674, 0.0004136913, 0.0007759888, 0.001793813, 0.004597606, 0.01213609, 0.03146976");
                }
            }
        }
    }
}
