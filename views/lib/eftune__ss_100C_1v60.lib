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
        area : 41.2896;
        cell_leakage_power : 0.07210160443;
        leakage_power () {
            value : 0.07774654255;
            when : "RESET_B&CLK&D&Q";
        }
        leakage_power () {
            value : 0.07903513261;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            value : 0.07774662997;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.07401208742;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.06781545741;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06858193944;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0728386726;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06858176805;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.06765147053;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06841823635;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07437344975;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06841786651;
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
            capacitance : 0.00208134375;
            rise_capacitance : 0.0020810125;
            fall_capacitance : 0.002081675;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01522409597, 0.0150921258, 0.01477755018, 0.01442085473, 0.01435825663");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.0210418511, 0.0208226008, 0.02053095476, 0.02017376209, 0.02005013929");
                }
            }
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.4720703125, 0.5606445313, 0.8827148438");
                }
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.3301757812, 0.6559570313, 1.207910156");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.005552503125;
            rise_capacitance : 0.00555278125;
            fall_capacitance : 0.005552225;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.002076816013, 0.002030536019, 0.001913793246, 0.001836208663, 0.001939858538");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.01543618704, 0.01537860703, 0.01523046138, 0.01508294124, 0.01497637294");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.06708984375, 0.29453125, 0.7250976562", \
                        "-0.123828125, 0.0873046875, 0.5185546875", \
                        "-0.340234375, -0.1407226563, 0.289453125");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1627929688, 0.3984375, 0.9133789062", \
                        "-0.0314453125, 0.2051757812, 0.7018554687", \
                        "-0.155078125, 0.093359375, 0.5107421875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0892578125, 0.1458007813, 0.4435546875", \
                        "0.2690429688, 0.215625, 0.3922851562", \
                        "0.4766601563, 0.3330078125, 0.2329101563");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0119140625, -0.1813476563, -0.3897460938", \
                        "0.09833984375, -0.1130859375, -0.3372070313", \
                        "0.1990234375, -0.05126953125, -0.3541992187");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003610871875;
            rise_capacitance : 0.00361086875;
            fall_capacitance : 0.003610875;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("-0.004662783039, -0.004632028258, -0.004625889069, -0.00462342908, -0.004623428363");
                }
                fall_power ("power_inputs_5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    values ("0.004702288139, 0.004698454108, 0.004698985632, 0.004702843099, 0.004703145192");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0470703125, 0.09970703125, 0.358203125", \
                        "-0.2564453125, -0.1129882813, 0.1271484375", \
                        "-0.5064453125, -0.360546875, -0.1373046875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1388671875, 0.010546875, -0.1706054688", \
                        "0.3346679687, 0.2052734375, 0.0232421875", \
                        "0.5783203125, 0.4431640625, 0.2580078125");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_width_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.4661132813, 0.8860351563, 1.732128906");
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
                    values ("0.03383197059, 0.03397922362, 0.03415271829, 0.03427074682, 0.0343262989", \
                        "0.03399995618, 0.0341459156, 0.03431929827, 0.0344408148, 0.03449764688", \
                        "0.03376024093, 0.03390587395, 0.03408032063, 0.03420974115, 0.03426789323", \
                        "0.03349118479, 0.03363809782, 0.03381488049, 0.03395214064, 0.0340214771", \
                        "0.03360056849, 0.03374844151, 0.03392842396, 0.03406296434, 0.03414878079");
                }
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03111669904, 0.03135540809, 0.03169853959, 0.03185345025, 0.03116043441", \
                        "0.03104964703, 0.03126339608, 0.03158271957, 0.03173039824, 0.03127702239", \
                        "0.03075697338, 0.03093936243, 0.03122892593, 0.03137711659, 0.03127482874", \
                        "0.03031063724, 0.03047990629, 0.03075634979, 0.03090713245, 0.03095921261", \
                        "0.03013410094, 0.03029456999, 0.03056269349, 0.03072211615, 0.0307866363");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_outputs_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.03831205904, 0.03836612809, 0.03864257159, 0.03882759425, 0.03823671441", \
                        "0.03803300703, 0.03807011608, 0.03829679957, 0.03849039824, 0.03793006239", \
                        "0.03768065338, 0.03770288243, 0.03792684593, 0.03811894059, 0.03755070874", \
                        "0.03728231724, 0.03729798629, 0.03749554979, 0.03769177245, 0.03745045261", \
                        "0.03694514094, 0.03690816999, 0.03703501349, 0.03722883615, 0.0373321563");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.4887521, 0.577397, 0.7857614, 1.278968, 2.68233", \
                        "0.5120208, 0.6006302, 0.8089635, 1.302157, 2.705517", \
                        "0.5726855, 0.661293, 0.8696271, 1.362813, 2.766156", \
                        "0.7203658, 0.8090136, 1.017394, 1.510573, 2.91388", \
                        "0.9336101, 1.022342, 1.23082, 1.723986, 3.127264");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.5292738, 0.6255657, 0.8038991, 1.110319, 1.863773", \
                        "0.5507771, 0.6470751, 0.8253933, 1.131772, 1.886532", \
                        "0.6097625, 0.7060452, 0.8843596, 1.190747, 1.947265", \
                        "0.7539683, 0.8501625, 1.028433, 1.334837, 2.092135", \
                        "0.9674727, 1.063594, 1.241892, 1.548456, 2.305809");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.06775055, 0.1500083, 0.3910088, 1.06184, 3.033254", \
                        "0.06771773, 0.1499692, 0.3909835, 1.061843, 3.033252", \
                        "0.06771263, 0.1499621, 0.3909774, 1.061843, 3.033251", \
                        "0.0677418, 0.1499958, 0.390998, 1.061847, 3.033255", \
                        "0.06781723, 0.1500996, 0.3910556, 1.061853, 3.033258");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.0881148, 0.15249, 0.2828858, 0.5912467, 1.53943", \
                        "0.08813042, 0.1524989, 0.2828911, 0.5912467, 1.539352", \
                        "0.08812616, 0.1525028, 0.282896, 0.5912457, 1.539248", \
                        "0.08801848, 0.1524653, 0.2828906, 0.5912406, 1.539207", \
                        "0.08807769, 0.1525702, 0.2830285, 0.591337, 1.539223");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.6289877, 0.7256778, 0.8918424, 1.182177, 1.921754", \
                        "0.6507728, 0.7474915, 0.9136884, 1.20404, 1.94446", \
                        "0.7178618, 0.8145884, 0.9807966, 1.271181, 2.013509", \
                        "0.9195477, 1.016143, 1.182177, 1.472614, 2.2179", \
                        "1.376245, 1.472602, 1.638322, 1.928848, 2.675836");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.06, 0.2, 0.6, 1.5");
                    index_2 ("0.0005, 0.005, 0.02, 0.06, 0.175");
                    values ("0.1001563, 0.1500716, 0.265261, 0.5672445, 1.527619", \
                        "0.100174, 0.1500971, 0.2652694, 0.5672481, 1.527601", \
                        "0.1001956, 0.1501257, 0.2652929, 0.5672495, 1.527551", \
                        "0.1001337, 0.1500889, 0.2653708, 0.5672649, 1.527476", \
                        "0.1017878, 0.1509074, 0.2657508, 0.567362, 1.527445");
                }
            }
        }
    }
}
