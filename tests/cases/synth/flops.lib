/* Function group of one written flop, without tables */
library ("flops") {
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : "true";
        }
        pin ("D") {
            direction : input;
        }
        pin ("RESET_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
