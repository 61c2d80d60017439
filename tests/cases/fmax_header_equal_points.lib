/* the header of an eftune Liberty whose rise slew points are equal */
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
    slew_lower_threshold_pct_rise : 80;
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
