*SPEF "IEEE 1481-1998"
*DESIGN "flop_wire_sample"
*DATE "none"
*VENDOR "jig-orbit"
*PROGRAM "jig-orbit test case"
*VERSION "0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// jig-orbit test values: the R and C below are test inputs, not kit figures.
// line_m2 is 200 um of M2 as four pi sections of 0.5 kohm and 3 fF to ground.

*D_NET line_m2 12
*CONN
*I _3_:QN O
*I _2_:D I
*CAP
1 _3_:QN 1.5
2 line_m2:1 3
3 line_m2:2 3
4 line_m2:3 3
5 _2_:D 1.5
*RES
1 _3_:QN line_m2:1 0.5
2 line_m2:1 line_m2:2 0.5
3 line_m2:2 line_m2:3 0.5
4 line_m2:3 _2_:D 0.5
*END
