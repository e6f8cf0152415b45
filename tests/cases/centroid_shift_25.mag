magic
tech sky130A
magscale 1 2
timestamp 1798192045
<< checkpaint >>
rect -1442 -1442 3058 2240
<< nmos >>
rect 56 392 156 592
rect 217 392 317 592
rect 368 392 468 592
rect 524 392 624 592
rect 680 392 780 592
rect 836 392 936 592
rect 992 392 1092 592
rect 1148 392 1248 592
rect 1304 392 1404 592
rect 1460 392 1560 592
<< ndiff >>
rect 0 580 56 592
rect 0 404 11 580
rect 45 404 56 580
rect 0 392 56 404
rect 156 580 217 592
rect 156 404 167 580
rect 201 404 217 580
rect 156 392 217 404
rect 317 580 368 592
rect 317 404 323 580
rect 357 404 368 580
rect 317 392 368 404
rect 468 580 524 592
rect 468 404 479 580
rect 513 404 524 580
rect 468 392 524 404
rect 624 580 680 592
rect 624 404 635 580
rect 669 404 680 580
rect 624 392 680 404
rect 780 580 836 592
rect 780 404 791 580
rect 825 404 836 580
rect 780 392 836 404
rect 936 580 992 592
rect 936 404 947 580
rect 981 404 992 580
rect 936 392 992 404
rect 1092 580 1148 592
rect 1092 404 1103 580
rect 1137 404 1148 580
rect 1092 392 1148 404
rect 1248 580 1304 592
rect 1248 404 1259 580
rect 1293 404 1304 580
rect 1248 392 1304 404
rect 1404 580 1460 592
rect 1404 404 1415 580
rect 1449 404 1460 580
rect 1404 392 1460 404
rect 1560 580 1616 592
rect 1560 404 1571 580
rect 1605 404 1616 580
rect 1560 392 1616 404
<< ndiffc >>
rect 11 404 45 580
rect 167 404 201 580
rect 323 404 357 580
rect 479 404 513 580
rect 635 404 669 580
rect 791 404 825 580
rect 947 404 981 580
rect 1103 404 1137 580
rect 1259 404 1293 580
rect 1415 404 1449 580
rect 1571 404 1605 580
<< psubdiff >>
rect -182 956 1798 980
rect -182 -158 -158 956
rect -124 898 1740 922
rect -124 -100 -100 898
rect 1716 -100 1740 898
rect -124 -124 1740 -100
rect 1774 -158 1798 956
rect -182 -182 1798 -158
<< psubdiffcont >>
rect -158 922 1774 956
rect -158 -124 -124 922
rect 1740 -124 1774 922
rect -158 -158 1774 -124
<< poly >>
rect 56 592 156 618
rect 217 592 317 618
rect 368 592 468 618
rect 524 592 624 618
rect 680 592 780 618
rect 836 592 936 618
rect 992 592 1092 618
rect 1148 592 1248 618
rect 1304 592 1404 618
rect 1460 592 1560 618
rect 56 256 156 392
rect 217 272 317 392
rect 368 272 468 392
rect 56 222 66 256
rect 146 222 156 256
rect 56 206 156 222
rect 212 256 468 272
rect 212 222 222 256
rect 458 222 468 256
rect 212 206 468 222
rect 524 272 624 392
rect 680 272 780 392
rect 524 256 780 272
rect 524 222 534 256
rect 770 222 780 256
rect 524 206 780 222
rect 836 272 936 392
rect 992 272 1092 392
rect 836 256 1092 272
rect 836 222 846 256
rect 1082 222 1092 256
rect 836 206 1092 222
rect 1148 272 1248 392
rect 1304 272 1404 392
rect 1148 256 1404 272
rect 1148 222 1158 256
rect 1394 222 1404 256
rect 1148 206 1404 222
rect 1460 256 1560 392
rect 1460 222 1470 256
rect 1550 222 1560 256
rect 1460 206 1560 222
<< polycont >>
rect 66 222 146 256
rect 222 222 458 256
rect 534 222 770 256
rect 846 222 1082 256
rect 1158 222 1394 256
rect 1470 222 1550 256
<< locali >>
rect -174 956 1790 972
rect -174 -158 -158 956
rect -124 906 1740 922
rect -124 -108 -108 906
rect 11 580 45 596
rect 11 388 45 404
rect 167 580 201 596
rect 167 388 201 404
rect 323 580 357 596
rect 323 388 357 404
rect 479 580 513 596
rect 479 388 513 404
rect 635 580 669 596
rect 635 388 669 404
rect 791 580 825 596
rect 791 388 825 404
rect 947 580 981 596
rect 947 388 981 404
rect 1103 580 1137 596
rect 1103 388 1137 404
rect 1259 580 1293 596
rect 1259 388 1293 404
rect 1415 580 1449 596
rect 1415 388 1449 404
rect 1571 580 1605 596
rect 1571 388 1605 404
rect 66 256 146 272
rect 66 206 146 222
rect 222 256 458 272
rect 222 206 458 222
rect 534 256 770 272
rect 534 206 770 222
rect 846 256 1082 272
rect 846 206 1082 222
rect 1158 256 1394 272
rect 1158 206 1394 222
rect 1470 256 1550 272
rect 1470 206 1550 222
rect 1724 -108 1740 906
rect -124 -124 1740 -108
rect 1774 -158 1790 956
rect -174 -174 1790 -158
<< viali >>
rect -158 922 1774 956
rect -158 -124 -124 922
rect 11 404 45 580
rect 167 404 201 580
rect 323 404 357 580
rect 479 404 513 580
rect 635 404 669 580
rect 791 404 825 580
rect 947 404 981 580
rect 1103 404 1137 580
rect 1259 404 1293 580
rect 1415 404 1449 580
rect 1571 404 1605 580
rect 66 222 146 256
rect 222 222 458 256
rect 534 222 770 256
rect 846 222 1082 256
rect 1158 222 1394 256
rect 1470 222 1550 256
rect 1740 -124 1774 922
rect -158 -158 1774 -124
<< metal1 >>
rect -170 956 1786 968
rect -170 -158 -158 956
rect -124 910 1740 922
rect -124 -112 -112 910
rect 626 792 678 798
rect 626 734 678 740
rect 938 792 990 798
rect 938 734 990 740
rect 314 684 366 690
rect 314 626 366 632
rect 5 580 51 592
rect 5 404 11 580
rect 45 404 51 580
rect 5 360 51 404
rect 161 580 207 592
rect 161 404 167 580
rect 201 404 207 580
rect 161 360 207 404
rect 317 580 363 626
rect 317 404 323 580
rect 357 404 363 580
rect 317 392 363 404
rect 473 580 519 592
rect 473 404 479 580
rect 513 404 519 580
rect 473 360 519 404
rect 629 580 675 734
rect 629 404 635 580
rect 669 404 675 580
rect 629 392 675 404
rect 785 580 831 592
rect 785 404 791 580
rect 825 404 831 580
rect 785 360 831 404
rect 941 580 987 734
rect 1250 684 1302 690
rect 1250 626 1302 632
rect 941 404 947 580
rect 981 404 987 580
rect 941 392 987 404
rect 1097 580 1143 592
rect 1097 404 1103 580
rect 1137 404 1143 580
rect 1097 360 1143 404
rect 1253 580 1299 626
rect 1253 404 1259 580
rect 1293 404 1299 580
rect 1253 392 1299 404
rect 1409 580 1455 592
rect 1409 404 1415 580
rect 1449 404 1455 580
rect 1409 360 1455 404
rect 1565 580 1611 592
rect 1565 404 1571 580
rect 1605 404 1611 580
rect 1565 360 1611 404
rect 5 354 1611 360
rect 5 302 11 354
rect 1605 302 1611 354
rect 5 296 1611 302
rect 60 256 152 296
rect 60 222 66 256
rect 146 222 152 256
rect 60 210 152 222
rect 216 256 464 268
rect 216 222 222 256
rect 458 222 464 256
rect 216 210 464 222
rect 528 256 776 268
rect 528 222 534 256
rect 770 222 776 256
rect 528 210 776 222
rect 840 256 1088 268
rect 840 222 846 256
rect 1082 222 1088 256
rect 840 210 1088 222
rect 1152 256 1400 268
rect 1152 222 1158 256
rect 1394 222 1400 256
rect 1152 210 1400 222
rect 1464 256 1556 296
rect 1464 222 1470 256
rect 1550 222 1556 256
rect 1464 210 1556 222
rect 314 166 366 210
rect 314 108 366 114
rect 626 58 678 210
rect 626 0 678 6
rect 938 58 990 210
rect 1250 166 1302 210
rect 1250 108 1302 114
rect 938 0 990 6
rect 1728 -112 1740 910
rect -124 -124 1740 -112
rect 1774 -158 1786 956
rect -170 -170 1786 -158
<< via1 >>
rect 626 740 678 792
rect 938 740 990 792
rect 314 632 366 684
rect 1250 632 1302 684
rect 11 302 1605 354
rect 314 114 366 166
rect 626 6 678 58
rect 1250 114 1302 166
rect 938 6 990 58
<< metal2 >>
rect 620 740 626 792
rect 678 740 938 792
rect 990 740 996 792
rect 308 632 314 684
rect 366 632 1250 684
rect 1302 632 1308 684
rect 5 302 11 354
rect 1605 302 1611 354
rect 308 114 314 166
rect 366 114 1250 166
rect 1302 114 1308 166
rect 620 6 626 58
rect 678 6 938 58
rect 990 6 996 58
<< labels >>
rlabel metal2 308 632 360 684 0 DA
port 1 nsew
rlabel metal2 620 740 672 792 0 DB
port 2 nsew
rlabel metal2 308 114 360 166 0 GA
port 3 nsew
rlabel metal2 620 6 672 58 0 GB
port 4 nsew
rlabel metal2 5 302 57 354 0 S
port 5 nsew
rlabel metal1 -100 -170 -42 -112 0 B
port 6 nsew
<< properties >>
string generator tests/cases/centroid_cases.tcl
<< end >>
