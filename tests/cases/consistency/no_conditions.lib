/* dlclkp_2 without operating conditions */
library ("small_tt_025C_1v80") {
    leakage_power_unit : "1nW";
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
