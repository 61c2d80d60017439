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
        area : 46.92;
        cell_leakage_power : 0.07399928229;
        leakage_power () {
            value : 0.08229372652;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.08640008708;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0822942714;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.07908985966;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.06623478093;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07022291499;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07354413797;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07022240289;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06619176223;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07017986192;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07113845684;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.070179125;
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
            capacitance : 0.002099025;
            rise_capacitance : 0.002100211111;
            fall_capacitance : 0.002097838889;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01957734483, 0.01933204452, 0.01885205263, 0.01864481984, 0.01923245954");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.02715639169, 0.02671756344, 0.02630593211, 0.0260857278, 0.02663841544");
                }
            }
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2314453125, 0.3181640625, 0.4021484375");
                }
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2130859375, 0.5174804687, 0.949609375");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.005529425;
            rise_capacitance : 0.005529944444;
            fall_capacitance : 0.005528905556;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.002424026256, 0.002322633763, 0.002231700364, 0.002377184274, 0.00319169738");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01964135759, 0.01949698526, 0.01929931073, 0.01916439206, 0.01942427006");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0138671875, 0.2045898438, 0.3892578125", \
                        "-0.0994140625, 0.0796875, 0.2776367187", \
                        "-0.180859375, 0.01005859375, 0.251171875");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.09580078125, 0.324609375, 0.7084960938", \
                        "-0.02421875, 0.1961914063, 0.5518554687", \
                        "-0.037890625, 0.1952148438, 0.4880859375");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.04765625, 0.0826171875, 0.2700195312", \
                        "0.1662109375, 0.08857421875, 0.1514648437", \
                        "0.2434570312, 0.109765625, 0.016796875");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.00693359375, -0.1291992187, -0.2698242188", \
                        "0.05107421875, -0.1196289063, -0.2530273438", \
                        "0.0564453125, -0.1747070312, -0.3431640625");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003689611111;
            rise_capacitance : 0.003689638889;
            fall_capacitance : 0.003689583333;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("-0.005906709551, -0.005873775904, -0.005877956554, -0.005876847385, -0.00587621582");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.005838650661, 0.005883816239, 0.005883911705, 0.005887845425, 0.005887857769");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0443359375, 0.05205078125, 0.1993164062", \
                        "-0.1845703125, -0.08896484375, 0.03515625", \
                        "-0.287109375, -0.1870117187, -0.07724609375");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.08134765625, -0.00107421875, -0.0642578125", \
                        "0.2138671875, 0.128515625, 0.063671875", \
                        "0.3126953125, 0.2213867188, 0.151953125");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2646484375, 0.6698242187, 1.263183594");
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
                    values ("0.04059844366, 0.04075436386, 0.04096784265, 0.04107497349, 0.04107179426", \
                        "0.04034786593, 0.04050375552, 0.04072025832, 0.04085064515, 0.04084538693", \
                        "0.03987767049, 0.04003373199, 0.04025474378, 0.04042383062, 0.0404303624", \
                        "0.03985795183, 0.04001491332, 0.04023920112, 0.04043082395, 0.04050316373", \
                        "0.04077824983, 0.04093701133, 0.04116399912, 0.04135245396, 0.04146949673");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03990233759, 0.04018421093, 0.04060607273, 0.04077053353, 0.03996327934", \
                        "0.03978856526, 0.0400122986, 0.0403704764, 0.0405336412, 0.039719862", \
                        "0.03928777073, 0.03946200407, 0.03976798187, 0.03992700667, 0.03948551247", \
                        "0.03892893206, 0.0390878654, 0.0393825032, 0.039546784, 0.0396082188", \
                        "0.03939959006, 0.0395387234, 0.0398209412, 0.03999908201, 0.04007757181");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.04979729759, 0.04982537093, 0.05004224873, 0.05018248153, 0.04948914934", \
                        "0.04926520526, 0.0492120986, 0.0494080964, 0.0495571132, 0.048890322", \
                        "0.04881859073, 0.04874442407, 0.04891756187, 0.04908216667, 0.04839263247", \
                        "0.04857693206, 0.0484557854, 0.0485673632, 0.04875148, 0.0481066038", \
                        "0.04982843006, 0.0495051434, 0.0494095412, 0.04951406201, 0.04959768181");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.2987292, 0.3556704, 0.4978056, 0.8490222, 1.851906", \
                        "0.3170591, 0.3740003, 0.5161372, 0.8673547, 1.870233", \
                        "0.3660832, 0.4230318, 0.5651797, 0.9163951, 1.919259", \
                        "0.4485321, 0.5055134, 0.6476836, 0.9988911, 2.001737", \
                        "0.5330067, 0.5900356, 0.7322895, 1.083499, 2.086322");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.3076355, 0.3689355, 0.4771912, 0.6738549, 1.150155", \
                        "0.3257975, 0.3870858, 0.4953102, 0.692004, 1.172856", \
                        "0.3725381, 0.4337094, 0.5418754, 0.7385622, 1.224208", \
                        "0.4530277, 0.5140656, 0.6222059, 0.8188977, 1.305786", \
                        "0.5384896, 0.5993251, 0.707349, 0.9041141, 1.391087");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.04523018, 0.1018956, 0.2777473, 0.7676849, 2.195478", \
                        "0.04523839, 0.1018891, 0.2777493, 0.7676853, 2.195474", \
                        "0.04524557, 0.1018896, 0.2777514, 0.7676847, 2.195473", \
                        "0.04525075, 0.1019189, 0.2777565, 0.7676906, 2.195476", \
                        "0.04529276, 0.1019844, 0.2778308, 0.7677018, 2.195472");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.05773007, 0.09781708, 0.1765509, 0.3782404, 0.9830308", \
                        "0.05771409, 0.09780448, 0.1765471, 0.3782301, 0.9827298", \
                        "0.05757945, 0.09769508, 0.176495, 0.3782035, 0.9824146", \
                        "0.05749977, 0.09765815, 0.1764768, 0.3781872, 0.9823327", \
                        "0.05750001, 0.09758092, 0.1764761, 0.3782411, 0.9823775");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.3616122, 0.4246291, 0.5263798, 0.7110909, 1.177138", \
                        "0.3815779, 0.4446145, 0.5463822, 0.7311226, 1.199215", \
                        "0.4440796, 0.5070847, 0.6088246, 0.7936162, 1.266009", \
                        "0.6316728, 0.6945225, 0.7961683, 0.9810631, 1.458902", \
                        "0.9926378, 1.061317, 1.1654, 1.351872, 1.831827");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.0764417, 0.09953742, 0.1655287, 0.3612194, 0.9748603", \
                        "0.07646232, 0.09955585, 0.1655353, 0.3612154, 0.9747994", \
                        "0.07645289, 0.09957656, 0.1655663, 0.3612142, 0.974675", \
                        "0.07691252, 0.09994245, 0.1657658, 0.3612554, 0.9745316", \
                        "0.1032806, 0.1109215, 0.1703125, 0.3634482, 0.9747472");
                }
            }
        }
    }
}
