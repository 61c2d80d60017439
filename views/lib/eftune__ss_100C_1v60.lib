/* Written by eftune views --corners tt_025C_1v80,ss_100C_1v60 from the ngspice figures of each cell; do not edit */
library ("eftune__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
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
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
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
        cell_leakage_power : 0.006022848886;
        leakage_power () {
            value : 0.005892514254;
            when : "!A";
        }
        leakage_power () {
            value : 0.006153183518;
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
            capacitance : 0.002160428125;
            rise_capacitance : 0.00216025625;
            fall_capacitance : 0.0021606;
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
                    values ("0.005178199582, 0.005337910747, 0.005384371972, 0.005389857493, 0.005364014813", \
                        "0.004880118572, 0.005114549741, 0.005295282969, 0.005361315086, 0.00535564703", \
                        "0.004789907762, 0.00491758693, 0.005128720158, 0.0052796574, 0.005333109665", \
                        "0.004872859731, 0.0048746989, 0.004968616129, 0.005134228358, 0.005267269794", \
                        "0.00525644166, 0.005106680842, 0.005012278545, 0.005044848854, 0.00518904806");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("-0.0002484883329, -0.0001446114876, -0.0001176508566, -0.0001106660275, -0.0001088655637", \
                        "-0.0005684408348, -0.0003012481495, -0.0001731727986, -0.0001331801294, -0.0001191681456", \
                        "-0.0007601542401, -0.0005289647548, -0.0002888366039, -0.0001802335347, -0.0001366917909", \
                        "-0.0007276750553, -0.0006673927701, -0.0004657462191, -0.00027989195, -0.0001780353261", \
                        "-0.0003423704896, -0.0004857010043, -0.0005037536534, -0.0003756593842, -0.0002353403604");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03826346, 0.09471814, 0.2781182, 0.7659628, 2.1681", \
                        "0.06093978, 0.1178581, 0.3023621, 0.7907028, 2.193043", \
                        "0.1186852, 0.1863971, 0.3709894, 0.8600176, 2.262797", \
                        "0.2212389, 0.3538458, 0.5700126, 1.05893, 2.462254", \
                        "0.370685, 0.6060758, 0.9762316, 1.508886, 2.911762");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.02330271, 0.05294032, 0.149882, 0.4079751, 1.149869", \
                        "0.04284969, 0.07404672, 0.1714235, 0.4296626, 1.171612", \
                        "0.07441646, 0.1291019, 0.2320102, 0.4903992, 1.232428", \
                        "0.1161775, 0.2209879, 0.3934921, 0.6646941, 1.40643", \
                        "0.1473413, 0.3307095, 0.6259494, 1.039026, 1.79926");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03285337, 0.1101162, 0.3676332, 1.054339, 3.028614", \
                        "0.03360307, 0.1101177, 0.3676323, 1.054339, 3.028614", \
                        "0.05993572, 0.1168907, 0.3676324, 1.054339, 3.028614", \
                        "0.1229952, 0.19657, 0.3869084, 1.054339, 3.028614", \
                        "0.2241551, 0.3530651, 0.5591568, 1.08911, 3.028614");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.01629303, 0.05489273, 0.1837607, 0.5274556, 1.515584", \
                        "0.02119273, 0.05498246, 0.1837614, 0.5274552, 1.515584", \
                        "0.04505694, 0.07848923, 0.1856255, 0.5274557, 1.515585", \
                        "0.0953331, 0.1524715, 0.2557607, 0.5366666, 1.515585", \
                        "0.1819701, 0.277847, 0.4374339, 0.6901468, 1.527798");
                }
            }
        }
    }
    cell ("BUFX2") {
        area : 9.384;
        cell_leakage_power : 0.01324022281;
        leakage_power () {
            value : 0.01147163475;
            when : "!A";
        }
        leakage_power () {
            value : 0.01500881086;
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
            capacitance : 0.001867134375;
            rise_capacitance : 0.00186715625;
            fall_capacitance : 0.0018671125;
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
                    values ("0.007703053686, 0.008057579716, 0.008456933149, 0.008635091638, 0.008697745293", \
                        "0.007554140583, 0.007886378613, 0.008283492046, 0.008488082535, 0.00855522419", \
                        "0.007269657493, 0.007515495523, 0.007875648957, 0.008165263445, 0.0083111011", \
                        "0.007091408667, 0.007254366697, 0.00754428013, 0.007857894619, 0.008097652274", \
                        "0.007233580806, 0.007317866836, 0.00752170027, 0.007801938758, 0.008089352413");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.01215681346, 0.01255602745, 0.01289637275, 0.01301993887, 0.01298289548", \
                        "0.01195381925, 0.01234812124, 0.01269889854, 0.01282657667, 0.01279631728", \
                        "0.01174176508, 0.01206832306, 0.01243559636, 0.01261938649, 0.0126381591", \
                        "0.01158717142, 0.01181156941, 0.01217341871, 0.01244994483, 0.01257431745", \
                        "0.0117496581, 0.01185343369, 0.01213411499, 0.01244334511, 0.01266081372");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.1034667, 0.1400782, 0.24908, 0.5332041, 1.347292", \
                        "0.1246743, 0.1611762, 0.2701708, 0.554431, 1.368542", \
                        "0.1840612, 0.2203322, 0.3291295, 0.6138051, 1.428315", \
                        "0.2988954, 0.3388168, 0.4485901, 0.7333214, 1.548118", \
                        "0.4475791, 0.4973927, 0.6106053, 0.8950999, 1.710122");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.1355595, 0.1608614, 0.2157388, 0.3346781, 0.6642507", \
                        "0.1580216, 0.1833085, 0.2382187, 0.3571692, 0.6867618", \
                        "0.2255463, 0.2506914, 0.3056798, 0.4247464, 0.754439", \
                        "0.3973507, 0.4269212, 0.4860855, 0.606674, 0.936399", \
                        "0.6527295, 0.6941342, 0.767373, 0.8963968, 1.228259");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03408894, 0.07655375, 0.2240865, 0.6222233, 1.767283", \
                        "0.03410095, 0.07656415, 0.2240881, 0.6222248, 1.767284", \
                        "0.0350613, 0.07692805, 0.2241138, 0.6222242, 1.767284", \
                        "0.0449392, 0.08341212, 0.2262083, 0.6225896, 1.767284", \
                        "0.06624248, 0.1002579, 0.2317959, 0.6248118, 1.768155");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.02853429, 0.04681537, 0.09972529, 0.242995, 0.6728392", \
                        "0.0285313, 0.04682988, 0.0997251, 0.2429952, 0.6728401", \
                        "0.0286706, 0.04702215, 0.0997923, 0.2430043, 0.6728393", \
                        "0.03903165, 0.05617034, 0.1058081, 0.2448149, 0.6728996", \
                        "0.06290918, 0.08225074, 0.1283896, 0.2578937, 0.6767054");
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
        cell_leakage_power : 0.07372473974;
        leakage_power () {
            value : 0.07944983075;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.08073879342;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.07949181036;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.07627231069;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.06936658192;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07013365443;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07391712382;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07017579851;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06920235981;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06996896395;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07596795277;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07001169645;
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
            capacitance : 0.002056284375;
            rise_capacitance : 0.00205593125;
            fall_capacitance : 0.0020566375;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01561382247, 0.01548697198, 0.01518335929, 0.01482751039, 0.014761265");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.02147762435, 0.02126458897, 0.02097798376, 0.02062094318, 0.02049168893");
                }
            }
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.4768554688, 0.566796875, 0.89375");
                }
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.3381835938, 0.664453125, 1.224414063");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.00560380625;
            rise_capacitance : 0.0056041;
            fall_capacitance : 0.0056035125;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.002124541911, 0.002078645407, 0.001965074962, 0.001889416668, 0.00199251734");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01573973677, 0.01568374048, 0.01553692208, 0.01539485578, 0.0152883786");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.06796875, 0.2950195313, 0.7288085938", \
                        "-0.1245117187, 0.08623046875, 0.5209960938", \
                        "-0.34453125, -0.1453125, 0.2885742188");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.16875, 0.4038085938, 0.92109375", \
                        "-0.02890625, 0.2071289062, 0.7087890625", \
                        "-0.15625, 0.091796875, 0.5133789062");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.092578125, 0.1447265625, 0.4409179687", \
                        "0.2740234375, 0.218359375, 0.394140625", \
                        "0.4853515625, 0.3399414063, 0.2385742188");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0126953125, -0.18359375, -0.3939453125", \
                        "0.098828125, -0.1135742187, -0.3407226563", \
                        "0.2015625, -0.0484375, -0.3548828125");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003591471875;
            rise_capacitance : 0.00359144375;
            fall_capacitance : 0.0035915;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("-0.004581687097, -0.004556331008, -0.004550914016, -0.004548664006, -0.004548739844");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.004635958482, 0.004631807212, 0.004632081156, 0.004635739417, 0.004635970916");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0509765625, 0.09560546875, 0.3557617187", \
                        "-0.2622070313, -0.1193359375, 0.122265625", \
                        "-0.5162109375, -0.3706054688, -0.1465820313");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1458984375, 0.01865234375, -0.1629882813", \
                        "0.3427734375, 0.2143554688, 0.03212890625", \
                        "0.5899414063, 0.4552734375, 0.2702148437");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.4733398437, 0.89296875, 1.74375");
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
                    values ("0.03470219641, 0.03483218184, 0.03499095083, 0.03509910184, 0.03514369468", \
                        "0.03491642092, 0.03504655355, 0.03520495455, 0.03531598556, 0.03536196239", \
                        "0.03472758492, 0.03485723115, 0.03501679214, 0.03513646315, 0.03518620799", \
                        "0.03447356662, 0.03460401285, 0.03476574984, 0.03489332469, 0.03495658969", \
                        "0.03458294545, 0.03471419167, 0.0348791286, 0.03500567952, 0.03508556852");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03192213677, 0.03215652557, 0.03248525625, 0.03263280472, 0.03197158258", \
                        "0.03186452448, 0.03207187329, 0.03237439596, 0.03251487243, 0.03205213029", \
                        "0.03158993008, 0.03176335888, 0.03203420156, 0.03217439003, 0.03206685589", \
                        "0.03114871178, 0.03130790058, 0.03156466326, 0.03170696373, 0.03175651759", \
                        "0.0309692906, 0.03112031941, 0.03136940208, 0.03151938256, 0.03158165641");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03908741677, 0.03914740557, 0.03940960825, 0.03958429272, 0.03902154258", \
                        "0.03882532448, 0.03886707329, 0.03907823596, 0.03926127243, 0.03872957029", \
                        "0.03848961008, 0.03851519888, 0.03872284156, 0.03890383003, 0.03836445589", \
                        "0.03810663178, 0.03812502058, 0.03830850326, 0.03849349173, 0.03824191759", \
                        "0.0377790506, 0.03774927941, 0.03786684208, 0.03804946256, 0.03814529641");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.4999459, 0.5867341, 0.7948131, 1.28794, 2.691218", \
                        "0.5235241, 0.6102746, 0.8183198, 1.311432, 2.714709", \
                        "0.5845482, 0.6712924, 0.8793364, 1.372441, 2.775702", \
                        "0.7339375, 0.8207212, 1.028809, 1.521909, 2.925136", \
                        "0.950632, 1.037496, 1.245678, 1.738765, 3.141967");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.5429863, 0.6365112, 0.8140869, 1.120795, 1.874517", \
                        "0.564522, 0.6580427, 0.8355968, 1.142277, 1.897317", \
                        "0.6235499, 0.7170548, 0.8946073, 1.201294, 1.958113", \
                        "0.7690366, 0.8624629, 1.039974, 1.346676, 2.10429", \
                        "0.9856001, 1.078952, 1.256495, 1.563333, 2.321014");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.07294244, 0.1546369, 0.3953175, 1.065655, 3.036951", \
                        "0.07290589, 0.1545935, 0.3952877, 1.06565, 3.036951", \
                        "0.07289737, 0.1545831, 0.3952821, 1.065644, 3.036954", \
                        "0.07293169, 0.1546189, 0.3953028, 1.065656, 3.036955", \
                        "0.07299665, 0.1547211, 0.3953589, 1.065659, 3.036957");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.09210731, 0.1555165, 0.2852352, 0.5933105, 1.540833", \
                        "0.09212047, 0.1555249, 0.28524, 0.5933108, 1.540751", \
                        "0.09211783, 0.1555291, 0.2852462, 0.5933115, 1.54065", \
                        "0.09201485, 0.1554891, 0.28524, 0.5933046, 1.540599", \
                        "0.09206161, 0.1555856, 0.2853686, 0.5933929, 1.540614");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.6426937, 0.736197, 0.9016575, 1.192112, 1.931637", \
                        "0.6647321, 0.7582601, 0.9237489, 1.214219, 1.9546", \
                        "0.7321095, 0.8256492, 0.9911489, 1.281649, 2.023966", \
                        "0.9340306, 1.02745, 1.192794, 1.483345, 2.228656", \
                        "1.391336, 1.484537, 1.649609, 1.940246, 2.687275");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.1034908, 0.1527834, 0.2674537, 0.5690944, 1.528983", \
                        "0.1035054, 0.1528083, 0.2674629, 0.5690958, 1.528965", \
                        "0.1035284, 0.15284, 0.267487, 0.5690963, 1.528913", \
                        "0.1034711, 0.1528093, 0.2675604, 0.5691103, 1.528833", \
                        "0.1049123, 0.1535944, 0.2679379, 0.5692083, 1.5288");
                }
            }
        }
    }
}
