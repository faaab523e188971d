/* Function groups of two written cells, without tables */
library ("written") {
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
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            direction : input;
        }
        pin ("GATE_N") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
