/* operating_conditions is not closed */
library ("small_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0;
        temperature : 25.0;
    voltage_map ("VPWR", 1.80);
    voltage_map ("VGND", 0.0);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
}
