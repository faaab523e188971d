library ("jolk__tt_025C_1v80") {
    leakage_power_unit : "1nW";
    nom_temperature : 25.0;
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        leakage_power () {
            when : "!CLK&GATE&!GCLK";
            value : 1.250000e-02;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&GATE&GCLK";
            value : 7.500000e-03;
            related_pg_pin : "VPWR";
        }
    }
}
