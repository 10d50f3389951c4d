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
            capacitance : 0.002036739;
            rise_capacitance : 0.002036737;
            fall_capacitance : 0.00203674;
            max_transition : 1.5;
            internal_power () {
                                rise_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.04074589, 0.04069333, 0.04056212, 0.0402131, 0.03976401, 0.03965745, 0.04042588");
                }

                                fall_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.02416149, 0.0240364, 0.02381726, 0.02353969, 0.02323024, 0.02312812, 0.02379529");
                }

            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                                rise_constraint ("vela_pulse") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.161159, 0.165412, 0.180405, 0.215935, 0.260325, 0.30908, 0.360287, 0.409893, 0.453361");
                }

                                fall_constraint ("vela_pulse") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.23441, 0.239075, 0.258656, 0.312041, 0.393819, 0.491395, 0.60807, 0.748064, 0.91875");
                }

            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.001828598;
            rise_capacitance : 0.001829091;
            fall_capacitance : 0.001828105;
            max_transition : 1.5;
            internal_power () {
                                rise_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.01315518, 0.01309755, 0.01302351, 0.01293492, 0.01280875, 0.01279442, 0.01331945");
                }

                                fall_power ("vela_power_input") {
                    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
                    values ("0.01749877, 0.0173907, 0.01725918, 0.01711871, 0.01701125, 0.0170942, 0.01776933");
                }

            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                                rise_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.0736618, 0.0889042, 0.107953, 0.130916, 0.155845, 0.182286, 0.209446, 0.234995, 0.256726", \
                "0.0557374, 0.0711777, 0.0903953, 0.113772, 0.138898, 0.165186, 0.192133, 0.217646, 0.23915", \
                "0.0374209, 0.0530196, 0.0720613, 0.094442, 0.118542, 0.144024, 0.169853, 0.194558, 0.215229", \
                "0.0218401, 0.0373416, 0.0563762, 0.0779711, 0.100558, 0.124749, 0.148867, 0.171967, 0.191237", \
                "0.00962588, 0.0251481, 0.0436461, 0.0647229, 0.0869819, 0.109544, 0.132351, 0.1541, 0.171552", \
                "-0.000301236, 0.0149046, 0.0333839, 0.0537437, 0.075591, 0.0973324, 0.119124, 0.139609, 0.155941", \
                "-0.00774633, 0.00704588, 0.0251182, 0.0452894, 0.0662206, 0.0877022, 0.108925, 0.128408, 0.143957", \
                "-0.0113039, 0.00352278, 0.0209625, 0.040615, 0.0616752, 0.0825729, 0.102966, 0.121933, 0.13621", \
                "-0.00769332, 0.0066366, 0.0236664, 0.0428619, 0.06347, 0.0841561, 0.103955, 0.121831, 0.135559");
                }

                                fall_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("0.114521, 0.131863, 0.159129, 0.198916, 0.254062, 0.327792, 0.42033, 0.53278, 0.668791", \
                "0.0983803, 0.115642, 0.142924, 0.182771, 0.238285, 0.311349, 0.403858, 0.515943, 0.652094", \
                "0.080068, 0.0971296, 0.124397, 0.164352, 0.219965, 0.292391, 0.383893, 0.495456, 0.631544", \
                "0.0580833, 0.0752026, 0.102495, 0.141956, 0.197064, 0.269406, 0.360417, 0.471328, 0.607461", \
                "0.034734, 0.0516013, 0.0787535, 0.118473, 0.173236, 0.24442, 0.334843, 0.445859, 0.581985", \
                "0.00977526, 0.0268446, 0.0545792, 0.0938771, 0.147681, 0.218568, 0.308197, 0.41896, 0.555167", \
                "-0.0167584, 0.00107534, 0.0293613, 0.0687406, 0.122098, 0.191803, 0.281186, 0.391419, 0.527377", \
                "-0.0423498, -0.0240974, 0.00400684, 0.0436697, 0.0970223, 0.166286, 0.254957, 0.364245, 0.500175", \
                "-0.0639395, -0.0457562, -0.0174276, 0.0220831, 0.0752544, 0.143564, 0.231886, 0.340787, 0.475677");
                }

            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                                rise_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("-0.0314037, -0.0466057, -0.0655881, -0.0855089, -0.105577, -0.125654, -0.143828, -0.158773, -0.166345", \
                "-0.0181769, -0.0336488, -0.0523734, -0.0719951, -0.0920015, -0.111495, -0.129818, -0.144575, -0.152403", \
                "-0.00522614, -0.0207219, -0.0392375, -0.0585536, -0.0776697, -0.0967553, -0.114903, -0.129487, -0.137549", \
                "0.00630725, -0.00901154, -0.0270761, -0.0465486, -0.0655817, -0.0842972, -0.10177, -0.116285, -0.124343", \
                "0.0166414, 0.00171817, -0.0164267, -0.0354487, -0.0544728, -0.0727733, -0.0903897, -0.10463, -0.112623", \
                "0.0254946, 0.0107873, -0.00688719, -0.0256408, -0.0448677, -0.063318, -0.0803331, -0.0946668, -0.102904", \
                "0.0319069, 0.0171498, 0.000131368, -0.018713, -0.0378444, -0.0562891, -0.0734342, -0.0876841, -0.0956813", \
                "0.0331952, 0.0187797, 0.00212286, -0.0165908, -0.0353846, -0.0538833, -0.0711633, -0.0850856, -0.0934254", \
                "0.0271549, 0.0131469, -0.00351894, -0.021747, -0.0405693, -0.0590564, -0.0764344, -0.0905498, -0.0988164");
                }

                                fall_constraint ("vela_constraint") {
                    index_1 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    index_2 ("0.005, 0.04758956, 0.1074541, 0.1916005, 0.309878, 0.4761306, 0.7098178, 1.038292, 1.5");
                    values ("-0.0335542, -0.050712, -0.0783821, -0.116921, -0.167978, -0.23045, -0.305147, -0.394206, -0.500154", \
                "-0.0200722, -0.0368941, -0.0641585, -0.10278, -0.153979, -0.216486, -0.291939, -0.382108, -0.490011", \
                "-0.00325781, -0.0200484, -0.0465644, -0.084907, -0.136183, -0.199765, -0.276139, -0.368482, -0.479579", \
                "0.0180432, 0.000542159, -0.0267101, -0.0645561, -0.115668, -0.179119, -0.256647, -0.351217, -0.465569", \
                "0.0413802, 0.0232586, -0.00472423, -0.0431855, -0.094149, -0.157885, -0.236235, -0.331489, -0.448311", \
                "0.0658009, 0.0470193, 0.0189711, -0.0199075, -0.0709129, -0.135161, -0.213671, -0.309931, -0.428226", \
                "0.090035, 0.071344, 0.0430334, 0.00376105, -0.0473282, -0.111755, -0.190453, -0.287255, -0.406643", \
                "0.112622, 0.0940119, 0.0659089, 0.0267301, -0.0243747, -0.0888407, -0.167975, -0.264817, -0.38468", \
                "0.130783, 0.112663, 0.0849913, 0.0464331, -0.00420605, -0.0689575, -0.147761, -0.24501, -0.365693");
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

            }
        }
    }
}
