*SPEF "IEEE 1481-1998"
*DESIGN "mesh_two"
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
*1 m
*2 pad0
*3 pad1
*4 tap0
*5 tap1

*PORTS
*2 I
*3 I
*4 O
*5 O

*D_NET *1 8.5000

*CONN
*P *2 I
*P *3 I
*P *4 O
*P *5 O

*CAP
1 *2 0.5000
2 *3 0.5000
3 *1:1 2.0000
4 *1:2 3.0000
5 *4 1.0000
6 *5 1.5000

*RES
1 *2 *1:1 100.0000
2 *1:1 *4 50.0000
3 *1:1 *3 300.0000
4 *1:1 *1:2 200.0000
5 *1:2 *5 80.0000
*END
