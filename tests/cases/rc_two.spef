*SPEF "IEEE 1481-1998"
*DESIGN "rc_two"
*DATE "none"
*VENDOR "ipmor tests"
*PROGRAM "tests/cases/rc_two.py"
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

*D_NET *1 28.5000

*CONN
*P *3 I
*P *4 O

*CAP
1 *3 0.5000
2 *1:1 4.0000
3 *1:2 6.0000
4 *1:3 5.0000
5 *1:4 3.0000
6 *4 1.0000
7 *1:1 *2:1 2.0000
8 *1:2 *2:2 2.5000
9 *1:3 *2:3 3.0000
10 *1:4 *2:4 1.5000

*RES
1 *3 *1:1 100.0000
2 *1:1 *1:2 150.0000
3 *1:2 *1:3 120.0000
4 *1:3 *1:4 80.0000
5 *1:4 *4 60.0000
*END

*D_NET *2 31.0000

*CONN
*P *5 I
*P *6 O

*CAP
1 *5 0.7500
2 *2:1 4.5000
3 *2:2 6.5000
4 *2:3 5.5000
5 *2:4 3.5000
6 *6 1.2500
7 *2:1 *1:1 2.0000
8 *2:2 *1:2 2.5000
9 *2:3 *1:3 3.0000
10 *2:4 *1:4 1.5000

*RES
1 *5 *2:1 110.0000
2 *2:1 *2:2 165.0000
3 *2:2 *2:3 132.0000
4 *2:3 *2:4 88.0000
5 *2:4 *6 66.0000
*END
