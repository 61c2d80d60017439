/* Written by eftune views --corners tt_025C_1v80,ss_100C_1v60 from the ngspice figures of each cell; do not edit */
library ("eftune__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
        index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
    }
    power_lut_template ("power_outputs_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
        index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
    }
    power_lut_template ("power_inputs_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("pulse_width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
    }
    cell ("INVX1") {
        area : 5.6304;
        cell_leakage_power : 0.004623924681;
        leakage_power () {
            value : 0.003358368272;
            when : "!A";
        }
        leakage_power () {
            value : 0.00588948109;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.002206494444;
            rise_capacitance : 0.002206433333;
            fall_capacitance : 0.002206555556;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.175;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.006321542102, 0.006625615741, 0.006738690563, 0.006745520302, 0.006653740121", \
                        "0.005985175335, 0.006242574984, 0.006541913746, 0.006671551266, 0.006632456576", \
                        "0.006000869178, 0.00606635281, 0.006277671589, 0.006512006662, 0.006599946388", \
                        "0.006449549012, 0.006282346646, 0.006219525448, 0.006327884399, 0.006499269233", \
                        "0.007535353876, 0.007052334945, 0.006775421208, 0.006507144601, 0.006535613011");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("-0.0005433986224, -0.0003510060386, -0.0002995004258, -0.0002870985249, -0.0002826559599", \
                        "-0.0009686364078, -0.0006163804239, -0.0004016886111, -0.0003290947102, -0.0003019307453", \
                        "-0.001091345287, -0.0008949135028, -0.00058499269, -0.0004101821892, -0.0003328702242", \
                        "-0.0007042619693, -0.0008354679855, -0.0007436459726, -0.0005383470718, -0.0003924173068", \
                        "0.001030727695, 0.0003295246787, -0.0003384027085, -0.0004790998077, -0.0004052564427");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.02708534, 0.06793067, 0.1992714, 0.5480261, 1.550159", \
                        "0.0490665, 0.08950857, 0.221674, 0.5710003, 1.573402", \
                        "0.09294715, 0.1534481, 0.2859159, 0.6355864, 1.638447", \
                        "0.1711466, 0.283983, 0.4721058, 0.821842, 1.8247", \
                        "0.2971701, 0.4792957, 0.7951075, 1.244686, 2.245472");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.01561429, 0.03478581, 0.09712802, 0.2630004, 0.7397757", \
                        "0.0291476, 0.05345976, 0.1160448, 0.2820246, 0.7588416", \
                        "0.04185246, 0.08887669, 0.1696997, 0.3354523, 0.8122249", \
                        "0.04218727, 0.128463, 0.2751998, 0.4897442, 0.9653672", \
                        "0.001771093, 0.1433095, 0.3863596, 0.7378004, 1.313139");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.02283142, 0.07873437, 0.2651212, 0.7621514, 2.191111", \
                        "0.02684566, 0.07873498, 0.2651219, 0.7621508, 2.191111", \
                        "0.05297501, 0.09512106, 0.2651201, 0.7621509, 2.191111", \
                        "0.1026187, 0.1735704, 0.3102356, 0.7623913, 2.191111", \
                        "0.1763754, 0.29895, 0.4958576, 0.8557269, 2.191111");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.01002089, 0.03462541, 0.116845, 0.3361114, 0.9665185", \
                        "0.01834883, 0.03752245, 0.1168434, 0.3361126, 0.9665188", \
                        "0.03897725, 0.06772983, 0.1294948, 0.336111, 0.9665187", \
                        "0.08021503, 0.1314474, 0.2200918, 0.3801803, 0.9665184", \
                        "0.1500396, 0.2346612, 0.3768688, 0.5903111, 1.055345");
                }
            }
        }
    }
    cell ("BUFX2") {
        area : 9.384;
        cell_leakage_power : 0.009263586773;
        leakage_power () {
            value : 0.009052283923;
            when : "!A";
        }
        leakage_power () {
            value : 0.009474889622;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.0019108;
            rise_capacitance : 0.001910711111;
            fall_capacitance : 0.001910888889;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.175;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.009333658344, 0.009807291531, 0.01037464882, 0.01063888159, 0.01072634079", \
                        "0.009060993572, 0.009451250759, 0.009981564047, 0.01032881281, 0.01046556502", \
                        "0.008726281411, 0.008989188597, 0.009437781885, 0.009872510653, 0.01014012286", \
                        "0.008829577235, 0.008965062422, 0.009283011709, 0.009699776477, 0.01007077168", \
                        "0.01007183334, 0.01003442853, 0.01003118581, 0.01032857458, 0.01072717279");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.01529144219, 0.01579857335, 0.01623345057, 0.01637535516, 0.01556940186", \
                        "0.01493419464, 0.01540249981, 0.01585926503, 0.01602681962, 0.01535438131", \
                        "0.01469003832, 0.01504710349, 0.01553004071, 0.0158102753, 0.01547150299", \
                        "0.01486944997, 0.01505202314, 0.01547008836, 0.01584595695, 0.01595192864", \
                        "0.01567359018, 0.01567913334, 0.01611840257, 0.01652197315, 0.01681713385");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.06447919, 0.09068772, 0.1707518, 0.3798173, 0.9786824", \
                        "0.0829227, 0.1089037, 0.1888493, 0.3981503, 0.9971552", \
                        "0.123099, 0.1496578, 0.2294903, 0.4389642, 1.03833", \
                        "0.1740551, 0.2041579, 0.2842174, 0.4938019, 1.093237", \
                        "0.2052407, 0.2448747, 0.3283217, 0.5367869, 1.136401");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.08891721, 0.1063517, 0.1435558, 0.2231227, 0.44162", \
                        "0.1101695, 0.1275483, 0.1647648, 0.2443605, 0.4630094", \
                        "0.1740403, 0.1915672, 0.228998, 0.3087507, 0.5277646", \
                        "0.3057237, 0.3295828, 0.3735525, 0.4565963, 0.6763317", \
                        "0.4976713, 0.5303861, 0.587806, 0.6795146, 0.900929");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.02271683, 0.05445565, 0.1647514, 0.4609472, 1.312593", \
                        "0.02272516, 0.05448658, 0.1647561, 0.460951, 1.312595", \
                        "0.02564891, 0.05603305, 0.164997, 0.4609516, 1.312595", \
                        "0.03562109, 0.06203574, 0.1665945, 0.4617157, 1.3126", \
                        "0.05289694, 0.07834079, 0.1715832, 0.4626862, 1.313636");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.01926809, 0.03147421, 0.066388, 0.1602997, 0.4430496", \
                        "0.0192643, 0.03151302, 0.06639444, 0.1603006, 0.4430491", \
                        "0.020485, 0.03227312, 0.06669037, 0.1603626, 0.4430504", \
                        "0.0330295, 0.04550833, 0.07676305, 0.165304, 0.4438146", \
                        "0.05149997, 0.06750478, 0.09939803, 0.1786455, 0.4480635");
                }
            }
        }
    }
    cell ("TAP") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("FILL1") {
        area : 1.8768;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("DFFRX1") {
        area : 41.2896;
        cell_leakage_power : 0.07399909311;
        leakage_power () {
            value : 0.08229370934;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.08639982324;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.08229427296;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.07908916646;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.06623351866;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07022262614;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07354517386;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07022295558;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06619009091;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07017920932;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07113891897;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07017965194;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00212405;
            rise_capacitance : 0.002125238889;
            fall_capacitance : 0.002122861111;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01909976739, 0.01884475315, 0.01835510944, 0.01815058577, 0.01874883799");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.02662463474, 0.02617678356, 0.02576217483, 0.02554850738, 0.02611100899");
                }
            }
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.228515625, 0.3133789062, 0.394140625");
                }
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.208203125, 0.5114257812, 0.9377929687");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.005478072222;
            rise_capacitance : 0.005478627778;
            fall_capacitance : 0.005477516667;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.002361128787, 0.002257953486, 0.002163342144, 0.002307746109, 0.003127419946");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01929611759, 0.01914850526, 0.01894777073, 0.01880943206, 0.01907417007");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.01357421875, 0.2037109375, 0.383984375", \
                        "-0.09814453125, 0.08017578125, 0.2734375", \
                        "-0.1767578125, 0.01337890625, 0.2501953125");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.09208984375, 0.3213867188, 0.7015625", \
                        "-0.024609375, 0.1947265625, 0.5448242187", \
                        "-0.036328125, 0.1965820313, 0.4838867188");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.04609375, 0.08330078125, 0.272265625", \
                        "0.1629882812, 0.08642578125, 0.151953125", \
                        "0.2375, 0.105078125, 0.01669921875");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.00654296875, -0.1276367188, -0.2677734375", \
                        "0.0501953125, -0.1192382812, -0.2517578125", \
                        "0.0541015625, -0.1766601563, -0.3432617188");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003709041667;
            rise_capacitance : 0.003709105556;
            fall_capacitance : 0.003708977778;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("-0.006006880518, -0.005969237958, -0.005972711635, -0.005971402724, -0.005970727188");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.005931257658, 0.005977151037, 0.005977458606, 0.005981626746, 0.005981576907");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.041796875, 0.05439453125, 0.2021484375", \
                        "-0.1802734375, -0.08466796875, 0.0390625", \
                        "-0.2799804688, -0.1801757813, -0.07060546875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.077734375, -0.0048828125, -0.0673828125", \
                        "0.2088867187, 0.1232421875, 0.05908203125", \
                        "0.305078125, 0.2139648437, 0.1452148437");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2612304687, 0.6653320313, 1.255175781");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.175;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03978088479, 0.0399533873, 0.04018534862, 0.04031247801, 0.04032556729", \
                        "0.03951752796, 0.03969035896, 0.03992476829, 0.04007266967, 0.04008318495", \
                        "0.03903725253, 0.03921025543, 0.03944902975, 0.03963354314, 0.03965416542", \
                        "0.03902077386, 0.03919485676, 0.03943723109, 0.03964118448, 0.03972521176", \
                        "0.03994557186, 0.04012091477, 0.04036652909, 0.04056774648, 0.04069280476");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03896723759, 0.03924803093, 0.03968267273, 0.03985494554, 0.03901089934", \
                        "0.03883474526, 0.0390606386, 0.0394369964, 0.0396072172, 0.038756142", \
                        "0.03831109073, 0.03849180407, 0.03881884187, 0.03898686667, 0.03855383247", \
                        "0.03795333206, 0.0381187454, 0.0384335432, 0.038607724, 0.03867253381", \
                        "0.03843353007, 0.03857788341, 0.03887990121, 0.03906848201, 0.03915075181");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.04890755759, 0.04891475093, 0.04914638873, 0.04929972554, 0.04857056434", \
                        "0.04834684526, 0.0482759186, 0.0484897364, 0.0486510652, 0.047948112", \
                        "0.04787863073, 0.04778826407, 0.04797886187, 0.04815610267, 0.04743098247", \
                        "0.04762419206, 0.0474823454, 0.0476056232, 0.047802988, 0.04713478381", \
                        "0.04889531007, 0.04853188341, 0.04843844121, 0.04855484201, 0.04864804681");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.2921662, 0.3499983, 0.4922482, 0.8435383, 1.846476", \
                        "0.3104511, 0.3682839, 0.5105355, 0.861827, 1.864759", \
                        "0.3590865, 0.4169269, 0.5591905, 0.9104792, 1.913396", \
                        "0.4398496, 0.4977238, 0.6400118, 0.9912916, 1.994189", \
                        "0.5218783, 0.579805, 0.722178, 1.073458, 2.076331");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.2999056, 0.3626856, 0.4714454, 0.6679208, 1.144095", \
                        "0.3180391, 0.380805, 0.4895441, 0.6860373, 1.166726", \
                        "0.3645134, 0.4271534, 0.5358339, 0.7323201, 1.217765", \
                        "0.443611, 0.5061167, 0.6147644, 0.8112718, 1.297947", \
                        "0.5268983, 0.5891922, 0.6977203, 0.8942987, 1.381058");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.04223986, 0.09917976, 0.2751782, 0.7653503, 2.193177", \
                        "0.04223053, 0.09918618, 0.2751775, 0.7653488, 2.193176", \
                        "0.04223204, 0.09918892, 0.2751787, 0.7653496, 2.193176", \
                        "0.04226285, 0.09920572, 0.2751858, 0.7653581, 2.193181", \
                        "0.04229429, 0.09928055, 0.2752568, 0.7653671, 2.193177");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.05524002, 0.0964391, 0.1753855, 0.3771022, 0.9822525", \
                        "0.0552301, 0.09643183, 0.1753798, 0.377094, 0.9819632", \
                        "0.05510136, 0.09632079, 0.1753304, 0.3770677, 0.9816622", \
                        "0.05502751, 0.09629301, 0.1753273, 0.377054, 0.9815843", \
                        "0.05504234, 0.09623011, 0.1753243, 0.3771102, 0.9816288");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.3538858, 0.4189261, 0.5212028, 0.7058137, 1.171963", \
                        "0.3736245, 0.438684, 0.5409803, 0.7256197, 1.193793", \
                        "0.4359387, 0.5009609, 0.603225, 0.7879163, 1.260348", \
                        "0.6234049, 0.6882514, 0.7904104, 0.9752103, 1.453036", \
                        "0.9816696, 1.052983, 1.157641, 1.344095, 1.824034");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.07488236, 0.09838546, 0.1644555, 0.3602336, 0.9741466", \
                        "0.07490114, 0.09840634, 0.1644593, 0.3602277, 0.9740876", \
                        "0.07489355, 0.0984234, 0.1644921, 0.3602282, 0.9739689", \
                        "0.07539883, 0.09881439, 0.1647041, 0.3602718, 0.973831", \
                        "0.1033895, 0.1101843, 0.1693563, 0.3625661, 0.9740644");
                }
            }
        }
    }
}
