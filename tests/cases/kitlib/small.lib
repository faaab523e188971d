/* kitlib test library; the { in this comment must not count, and the last cell is left open */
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
    }
    voltage_map ("VPWR", 1.80);
    voltage_map ("VGND", 0.0);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;

    cell ("latch_ok") {
        leakage_power () {
            value : 2.5;
            when : "D";
        }
        leakage_power () {
            value : 4.0;
            when : "!D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("latch_empty") {
    }
    cell ("latch_twice") {
        leakage_power () {
            value : 2.5;
            when : "D";
        }
        leakage_power () {
            value : 3.0;
            when : "D";
        }
    }
    cell ("latch_no_value") {
        leakage_power () {
            when : "D";
        }
    }
    cell ("latch_bad_supply") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VDDX";
        }
    }
    cell ("latch_no_direction") {
        pin ("D") {
            clock : "false";
        }
    }
    cell ("latch_bad_nextstate") {
        pin ("D") {
            direction : "input";
            nextstate_type : "scan_out";
        }
    }
    cell ("latch_open") {
        pin ("D") {
            direction : "input";
    }
