*SPEF "IEEE 1481-1998"
*DESIGN "wires_two"
*DATE "none"
*VENDOR "ipmor tests"
*PROGRAM "ipmor tests"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 b
*3 a_drv
*4 a_far
*5 b_drv
*6 b_far

*PORTS
*3 I
*4 O
*5 I
*6 O

*D_NET *1 6.5000

*CONN
*P *3 I
*P *4 O

*CAP
1 *3 2.0000
2 *4 3.0000
3 *4 *6 1.5000

*RES
1 *3 *4 100.0000
*END

*D_NET *2 10.5000

*CONN
*P *5 I
*P *6 O

*CAP
1 *5 5.0000
2 *6 4.0000
3 *6 *4 1.5000

*RES
1 *5 *6 300.0000
*END
