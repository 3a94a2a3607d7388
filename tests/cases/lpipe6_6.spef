*SPEF "IEEE 1481-1998"
*DESIGN "lpipe6_6"
*DATE "lucor"
*VENDOR "Lucor"
*PROGRAM "lucor.designs.latchpipe"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
d_in I
q_out O

*D_NET clk 1
*CONN
*P clk I
*I u_l:CLK I *D lucor_dfxtp_1
*I u_c:CLK I *D lucor_dfxtp_1
*I u_ck:A I *D lucor_inv_1
*CAP
1 clk:1 1
*RES
1 clk clk:1 20
2 clk:1 u_l:CLK 20
3 clk:1 u_c:CLK 20
4 clk:1 u_ck:A 20
*END

*D_NET clkb 1
*CONN
*I u_ck:Y O *D lucor_inv_1
*I u_m:GATE I *D lucor_dlxtp_1
*CAP
1 clkb:1 1
*RES
1 u_ck:Y clkb:1 20
2 clkb:1 u_m:GATE 20
*END

*D_NET d_in 1
*CONN
*P d_in I
*I u_l:D I *D lucor_dfxtp_1
*CAP
1 d_in:1 1
*RES
1 d_in d_in:1 20
2 d_in:1 u_l:D 20
*END

*D_NET n0 1
*CONN
*I u_l:Q O *D lucor_dfxtp_1
*I u_a1:A I *D lucor_inv_1
*CAP
1 n0:1 1
*RES
1 u_l:Q n0:1 20
2 n0:1 u_a1:A 20
*END

*D_NET a1 1
*CONN
*I u_a1:Y O *D lucor_inv_1
*I u_a2:A I *D lucor_inv_1
*I u_da1:A I *D lucor_inv_1
*CAP
1 a1:1 1
*RES
1 u_a1:Y a1:1 20
2 a1:1 u_a2:A 20
3 a1:1 u_da1:A 20
*END

*D_NET a2 1
*CONN
*I u_a2:Y O *D lucor_inv_1
*I u_a3:A I *D lucor_inv_1
*I u_da2:A I *D lucor_inv_1
*CAP
1 a2:1 1
*RES
1 u_a2:Y a2:1 20
2 a2:1 u_a3:A 20
3 a2:1 u_da2:A 20
*END

*D_NET a3 1
*CONN
*I u_a3:Y O *D lucor_inv_1
*I u_a4:A I *D lucor_inv_1
*I u_da3:A I *D lucor_inv_1
*CAP
1 a3:1 1
*RES
1 u_a3:Y a3:1 20
2 a3:1 u_a4:A 20
3 a3:1 u_da3:A 20
*END

*D_NET a4 1
*CONN
*I u_a4:Y O *D lucor_inv_1
*I u_a5:A I *D lucor_inv_1
*I u_da4:A I *D lucor_inv_1
*CAP
1 a4:1 1
*RES
1 u_a4:Y a4:1 20
2 a4:1 u_a5:A 20
3 a4:1 u_da4:A 20
*END

*D_NET a5 1
*CONN
*I u_a5:Y O *D lucor_inv_1
*I u_a6:A I *D lucor_inv_1
*I u_da5:A I *D lucor_inv_1
*CAP
1 a5:1 1
*RES
1 u_a5:Y a5:1 20
2 a5:1 u_a6:A 20
3 a5:1 u_da5:A 20
*END

*D_NET a6 1
*CONN
*I u_a6:Y O *D lucor_inv_1
*I u_m:D I *D lucor_dlxtp_1
*I u_da6:A I *D lucor_inv_1
*CAP
1 a6:1 1
*RES
1 u_a6:Y a6:1 20
2 a6:1 u_m:D 20
3 a6:1 u_da6:A 20
*END

*D_NET m 1
*CONN
*I u_m:Q O *D lucor_dlxtp_1
*I u_b1:A I *D lucor_inv_1
*CAP
1 m:1 1
*RES
1 u_m:Q m:1 20
2 m:1 u_b1:A 20
*END

*D_NET b1 1
*CONN
*I u_b1:Y O *D lucor_inv_1
*I u_b2:A I *D lucor_inv_1
*I u_db1:A I *D lucor_inv_1
*CAP
1 b1:1 1
*RES
1 u_b1:Y b1:1 20
2 b1:1 u_b2:A 20
3 b1:1 u_db1:A 20
*END

*D_NET b2 1
*CONN
*I u_b2:Y O *D lucor_inv_1
*I u_b3:A I *D lucor_inv_1
*I u_db2:A I *D lucor_inv_1
*CAP
1 b2:1 1
*RES
1 u_b2:Y b2:1 20
2 b2:1 u_b3:A 20
3 b2:1 u_db2:A 20
*END

*D_NET b3 1
*CONN
*I u_b3:Y O *D lucor_inv_1
*I u_b4:A I *D lucor_inv_1
*I u_db3:A I *D lucor_inv_1
*CAP
1 b3:1 1
*RES
1 u_b3:Y b3:1 20
2 b3:1 u_b4:A 20
3 b3:1 u_db3:A 20
*END

*D_NET b4 1
*CONN
*I u_b4:Y O *D lucor_inv_1
*I u_b5:A I *D lucor_inv_1
*I u_db4:A I *D lucor_inv_1
*CAP
1 b4:1 1
*RES
1 u_b4:Y b4:1 20
2 b4:1 u_b5:A 20
3 b4:1 u_db4:A 20
*END

*D_NET b5 1
*CONN
*I u_b5:Y O *D lucor_inv_1
*I u_b6:A I *D lucor_inv_1
*I u_db5:A I *D lucor_inv_1
*CAP
1 b5:1 1
*RES
1 u_b5:Y b5:1 20
2 b5:1 u_b6:A 20
3 b5:1 u_db5:A 20
*END

*D_NET b6 1
*CONN
*I u_b6:Y O *D lucor_inv_1
*I u_c:D I *D lucor_dfxtp_1
*I u_db6:A I *D lucor_inv_1
*CAP
1 b6:1 1
*RES
1 u_b6:Y b6:1 20
2 b6:1 u_c:D 20
3 b6:1 u_db6:A 20
*END

*D_NET q_out 1
*CONN
*I u_c:Q O *D lucor_dfxtp_1
*P q_out O
*CAP
1 q_out:1 1
*RES
1 u_c:Q q_out:1 20
2 q_out:1 q_out 20
*END
