/* dlclkp_2 as measured beside inv_1, which must never be written */
library ("small_tt_025C_1v80") {
    leakage_power_unit : "1nW";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        leakage_power () {
            when : "A";
            value : 2.700000e-03;
        }
        leakage_power () {
            when : "!A";
            value : 2.200000e-04;
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        area : 18.768;
        leakage_power () {
            when : "!CLK&!GATE&!GCLK";
            value : 1.000000e-02;
        }
        leakage_power () {
            when : "!CLK&GATE&!GCLK";
            value : 1.100000e-02;
        }
        leakage_power () {
            when : "CLK&!GATE&!GCLK";
            value : 1.200000e-02;
        }
        leakage_power () {
            when : "CLK&!GATE&GCLK";
            value : 1.300000e-02;
        }
        leakage_power () {
            when : "CLK&GATE&!GCLK";
            value : 1.400000e-02;
        }
        leakage_power () {
            when : "CLK&GATE&GCLK";
            value : 1.500000e-02;
        }
    }
}
