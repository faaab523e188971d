* jolk_regbank8 wiring in the form jolk.bank writes it, for tests/test_playback.py
.subckt jolk_regbank8 CLK EN RESET_B D0 D1 D2 D3 D4 D5 D6 D7 VGND VNB VPB VPWR
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
xgate CLK EN VGND VNB VPB VPWR GCLK jolk_regbank8_dlclkp_2
xbit0 GCLK D0 RESET_B VGND VNB VPB VPWR Q0 jolk_regbank8_dfrtp_4
xbit1 GCLK D1 RESET_B VGND VNB VPB VPWR Q1 jolk_regbank8_dfrtp_4
xbit2 GCLK D2 RESET_B VGND VNB VPB VPWR Q2 jolk_regbank8_dfrtp_4
xbit3 GCLK D3 RESET_B VGND VNB VPB VPWR Q3 jolk_regbank8_dfrtp_4
xbit4 GCLK D4 RESET_B VGND VNB VPB VPWR Q4 jolk_regbank8_dfrtp_4
xbit5 GCLK D5 RESET_B VGND VNB VPB VPWR Q5 jolk_regbank8_dfrtp_4
xbit6 GCLK D6 RESET_B VGND VNB VPB VPWR Q6 jolk_regbank8_dfrtp_4
xbit7 GCLK D7 RESET_B VGND VNB VPB VPWR Q7 jolk_regbank8_dfrtp_4
.ends jolk_regbank8
