// Scan flop pattern for extract

// The mux selects SCD while SCE is high, as next_state "(D&!SCE) | (SCD&SCE)" says
module sky130_fd_sc_hd__sdfxtp_2 (CLK, D, SCD, SCE, Q);
    input CLK, D, SCD, SCE;
    output Q;
    wire next;

    \$_MUX_ select (.A(D), .B(SCD), .S(SCE), .Y(next));
    \$_DFF_P_ flop (.C(CLK), .D(next), .Q(Q));
endmodule
