/* written for tests/test_sta.py: a library at tt_025C_1v80 that holds no jolk_regbank8 */
library ("no_macro_tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    leakage_power_unit : "1nW";
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    cell ("jolk_regbank4") {
        area : 124.0;
        cell_leakage_power : 1.000000e-01;
        leakage_power () {
            when : "!CLK";
            value : 1.000000e-01;
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.002;
        }
    }
}
