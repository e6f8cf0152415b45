magic
tech sky130A
magscale 1 2
timestamp 1798194946
<< checkpaint >>
rect -2048 -1953 8248 10655
rect -1877 -1964 747 -1953
<< psubdiff >>
rect -788 9371 6988 9395
rect -788 -669 -764 9371
rect -730 9313 6930 9337
rect -730 -611 -706 9313
rect 6906 -611 6930 9313
rect -730 -635 6930 -611
rect 6964 -669 6988 9371
rect -788 -693 6988 -669
<< psubdiffcont >>
rect -764 9337 6964 9371
rect -764 -635 -730 9337
rect 6930 -635 6964 9337
rect -764 -669 6964 -635
<< locali >>
rect -780 9371 6980 9387
rect -780 -669 -764 9371
rect -730 9321 6930 9337
rect -730 -619 -714 9321
rect 6914 -619 6930 9321
rect -730 -635 6930 -619
rect 6964 -669 6980 9371
rect -780 -685 6980 -669
<< viali >>
rect -764 9337 6964 9371
rect -764 -635 -730 9337
rect 6930 -635 6964 9337
rect -764 -669 6964 -635
<< metal1 >>
rect -776 9371 6976 9383
rect -776 -669 -764 9371
rect -730 9325 6930 9337
rect -730 -623 -718 9325
rect 6918 -623 6930 9325
rect -730 -626 6930 -623
rect -730 -635 -591 -626
rect -539 -635 6930 -626
rect 6964 -669 6976 9371
rect -776 -678 -591 -669
rect -539 -678 6976 -669
rect -776 -681 6976 -678
<< via1 >>
rect -591 -635 -539 -626
rect -591 -669 -539 -635
rect -591 -678 -539 -669
<< metal2 >>
rect -605 -624 -525 -612
rect -605 -680 -593 -624
rect -537 -680 -525 -624
rect -605 -692 -525 -680
<< via2 >>
rect -593 -626 -537 -624
rect -593 -678 -591 -626
rect -591 -678 -539 -626
rect -539 -678 -537 -626
rect -593 -680 -537 -678
<< metal3 >>
rect -606 9132 -605 9212
rect -525 9132 360 9212
rect 440 9132 1660 9212
rect 1740 9132 2960 9212
rect 3040 9132 4260 9212
rect 4340 9132 5560 9212
rect 5640 9132 6200 9212
rect -28 7784 1028 8892
rect -28 7704 360 7784
rect 440 7704 1028 7784
rect -28 7684 1028 7704
rect 1272 7784 2328 8892
rect 1272 7704 1660 7784
rect 1740 7704 2328 7784
rect 1272 7684 2328 7704
rect 2572 7784 3628 8892
rect 2572 7704 2960 7784
rect 3040 7704 3628 7784
rect 2572 7684 3628 7704
rect 3872 7784 4928 8892
rect 3872 7704 4260 7784
rect 4340 7704 4928 7784
rect 3872 7684 4928 7704
rect 5172 7784 6228 8892
rect 5172 7704 5560 7784
rect 5640 7704 6228 7784
rect 5172 7684 6228 7704
rect 0 7516 360 7596
rect 440 7516 1660 7596
rect 1740 7516 2960 7596
rect 3040 7516 4260 7596
rect 4340 7516 5560 7596
rect 5640 7516 6725 7596
rect 6805 7516 6806 7596
rect 0 7376 3160 7456
rect 3240 7376 6563 7456
rect 6643 7376 6644 7456
rect 0 7236 560 7316
rect 640 7236 1860 7316
rect 1940 7236 4460 7316
rect 4540 7236 5760 7316
rect 5840 7236 6725 7316
rect 6805 7236 6806 7316
rect -28 7128 1028 7148
rect -28 7048 560 7128
rect 640 7048 1028 7128
rect -28 5940 1028 7048
rect 1272 7128 2328 7148
rect 1272 7048 1860 7128
rect 1940 7048 2328 7128
rect 1272 5940 2328 7048
rect 2572 7128 3628 7148
rect 2572 7048 3160 7128
rect 3240 7048 3628 7128
rect 2572 5940 3628 7048
rect 3872 7128 4928 7148
rect 3872 7048 4460 7128
rect 4540 7048 4928 7128
rect 3872 5940 4928 7048
rect 5172 7128 6228 7148
rect 5172 7048 5760 7128
rect 5840 7048 6228 7128
rect 5172 5940 6228 7048
rect -606 5620 -605 5700
rect -525 5620 560 5700
rect 640 5620 1860 5700
rect 1940 5620 4460 5700
rect 4540 5620 5760 5700
rect 5840 5620 6200 5700
rect -444 5480 -443 5560
rect -363 5480 1660 5560
rect 1740 5480 3160 5560
rect 3240 5480 4260 5560
rect 4340 5480 6200 5560
rect -282 5340 -281 5420
rect -201 5340 2960 5420
rect 3040 5340 6200 5420
rect -606 5200 -605 5280
rect -525 5200 360 5280
rect 440 5200 5560 5280
rect 5640 5200 6200 5280
rect -28 3852 1028 4960
rect -28 3772 360 3852
rect 440 3772 1028 3852
rect -28 3752 1028 3772
rect 1272 3852 2328 4960
rect 1272 3772 1660 3852
rect 1740 3772 2328 3852
rect 1272 3752 2328 3772
rect 2572 3852 3628 4960
rect 2572 3772 2960 3852
rect 3040 3772 3628 3852
rect 2572 3752 3628 3772
rect 3872 3852 4928 4960
rect 3872 3772 4260 3852
rect 4340 3772 4928 3852
rect 3872 3752 4928 3772
rect 5172 3852 6228 4960
rect 5172 3772 5560 3852
rect 5640 3772 6228 3852
rect 5172 3752 6228 3772
rect 0 3584 360 3664
rect 440 3584 5560 3664
rect 5640 3584 6725 3664
rect 6805 3584 6806 3664
rect 0 3444 1660 3524
rect 1740 3444 3160 3524
rect 3240 3444 4260 3524
rect 4340 3444 6563 3524
rect 6643 3444 6644 3524
rect 0 3304 2960 3384
rect 3040 3304 6401 3384
rect 6481 3304 6482 3384
rect 0 3164 560 3244
rect 640 3164 1860 3244
rect 1940 3164 4460 3244
rect 4540 3164 5760 3244
rect 5840 3164 6725 3244
rect 6805 3164 6806 3244
rect -28 3056 1028 3076
rect -28 2976 560 3056
rect 640 2976 1028 3056
rect -28 1868 1028 2976
rect 1272 3056 2328 3076
rect 1272 2976 1860 3056
rect 1940 2976 2328 3056
rect 1272 1868 2328 2976
rect 2572 3056 3628 3076
rect 2572 2976 3160 3056
rect 3240 2976 3628 3056
rect 2572 1868 3628 2976
rect 3872 3056 4928 3076
rect 3872 2976 4460 3056
rect 4540 2976 4928 3056
rect 3872 1868 4928 2976
rect 5172 3056 6228 3076
rect 5172 2976 5760 3056
rect 5840 2976 6228 3056
rect 5172 1868 6228 2976
rect -606 1548 -605 1628
rect -525 1548 560 1628
rect 640 1548 1860 1628
rect 1940 1548 4460 1628
rect 4540 1548 5760 1628
rect 5840 1548 6200 1628
rect -444 1408 -443 1488
rect -363 1408 3160 1488
rect 3240 1408 6200 1488
rect -606 1268 -605 1348
rect -525 1268 360 1348
rect 440 1268 1660 1348
rect 1740 1268 2960 1348
rect 3040 1268 4260 1348
rect 4340 1268 5560 1348
rect 5640 1268 6200 1348
rect -28 -80 1028 1028
rect -28 -160 360 -80
rect 440 -160 1028 -80
rect -28 -180 1028 -160
rect 1272 -80 2328 1028
rect 1272 -160 1660 -80
rect 1740 -160 2328 -80
rect 1272 -180 2328 -160
rect 2572 -80 3628 1028
rect 2572 -160 2960 -80
rect 3040 -160 3628 -80
rect 2572 -180 3628 -160
rect 3872 -80 4928 1028
rect 3872 -160 4260 -80
rect 4340 -160 4928 -80
rect 3872 -180 4928 -160
rect 5172 -80 6228 1028
rect 5172 -160 5560 -80
rect 5640 -160 6228 -80
rect 5172 -180 6228 -160
rect 0 -348 360 -268
rect 440 -348 1660 -268
rect 1740 -348 2960 -268
rect 3040 -348 4260 -268
rect 4340 -348 5560 -268
rect 5640 -348 6725 -268
rect 6805 -348 6806 -268
rect -617 -612 -513 -600
rect -617 -692 -605 -612
rect -525 -692 -513 -612
rect -617 -704 -513 -692
<< via3 >>
rect -605 9132 -525 9212
rect 360 9132 440 9212
rect 1660 9132 1740 9212
rect 2960 9132 3040 9212
rect 4260 9132 4340 9212
rect 5560 9132 5640 9212
rect 360 7704 440 7784
rect 1660 7704 1740 7784
rect 2960 7704 3040 7784
rect 4260 7704 4340 7784
rect 5560 7704 5640 7784
rect 360 7516 440 7596
rect 1660 7516 1740 7596
rect 2960 7516 3040 7596
rect 4260 7516 4340 7596
rect 5560 7516 5640 7596
rect 6725 7516 6805 7596
rect 3160 7376 3240 7456
rect 6563 7376 6643 7456
rect 560 7236 640 7316
rect 1860 7236 1940 7316
rect 4460 7236 4540 7316
rect 5760 7236 5840 7316
rect 6725 7236 6805 7316
rect 560 7048 640 7128
rect 1860 7048 1940 7128
rect 3160 7048 3240 7128
rect 4460 7048 4540 7128
rect 5760 7048 5840 7128
rect -605 5620 -525 5700
rect 560 5620 640 5700
rect 1860 5620 1940 5700
rect 4460 5620 4540 5700
rect 5760 5620 5840 5700
rect -443 5480 -363 5560
rect 1660 5480 1740 5560
rect 3160 5480 3240 5560
rect 4260 5480 4340 5560
rect -281 5340 -201 5420
rect 2960 5340 3040 5420
rect -605 5200 -525 5280
rect 360 5200 440 5280
rect 5560 5200 5640 5280
rect 360 3772 440 3852
rect 1660 3772 1740 3852
rect 2960 3772 3040 3852
rect 4260 3772 4340 3852
rect 5560 3772 5640 3852
rect 360 3584 440 3664
rect 5560 3584 5640 3664
rect 6725 3584 6805 3664
rect 1660 3444 1740 3524
rect 3160 3444 3240 3524
rect 4260 3444 4340 3524
rect 6563 3444 6643 3524
rect 2960 3304 3040 3384
rect 6401 3304 6481 3384
rect 560 3164 640 3244
rect 1860 3164 1940 3244
rect 4460 3164 4540 3244
rect 5760 3164 5840 3244
rect 6725 3164 6805 3244
rect 560 2976 640 3056
rect 1860 2976 1940 3056
rect 3160 2976 3240 3056
rect 4460 2976 4540 3056
rect 5760 2976 5840 3056
rect -605 1548 -525 1628
rect 560 1548 640 1628
rect 1860 1548 1940 1628
rect 4460 1548 4540 1628
rect 5760 1548 5840 1628
rect -443 1408 -363 1488
rect 3160 1408 3240 1488
rect -605 1268 -525 1348
rect 360 1268 440 1348
rect 1660 1268 1740 1348
rect 2960 1268 3040 1348
rect 4260 1268 4340 1348
rect 5560 1268 5640 1348
rect 360 -160 440 -80
rect 1660 -160 1740 -80
rect 2960 -160 3040 -80
rect 4260 -160 4340 -80
rect 5560 -160 5640 -80
rect 360 -348 440 -268
rect 1660 -348 1740 -268
rect 2960 -348 3040 -268
rect 4260 -348 4340 -268
rect 5560 -348 5640 -268
rect 6725 -348 6805 -268
rect -605 -624 -525 -612
rect -605 -680 -593 -624
rect -593 -680 -537 -624
rect -537 -680 -525 -624
rect -605 -692 -525 -680
<< mimcap >>
rect 0 8824 1000 8864
rect 0 7904 360 8824
rect 440 7904 1000 8824
rect 0 7864 1000 7904
rect 1300 8824 2300 8864
rect 1300 7904 1660 8824
rect 1740 7904 2300 8824
rect 1300 7864 2300 7904
rect 2600 8824 3600 8864
rect 2600 7904 2960 8824
rect 3040 7904 3600 8824
rect 2600 7864 3600 7904
rect 3900 8824 4900 8864
rect 3900 7904 4260 8824
rect 4340 7904 4900 8824
rect 3900 7864 4900 7904
rect 5200 8824 6200 8864
rect 5200 7904 5560 8824
rect 5640 7904 6200 8824
rect 5200 7864 6200 7904
rect 0 6928 1000 6968
rect 0 6008 560 6928
rect 640 6008 1000 6928
rect 0 5968 1000 6008
rect 1300 6928 2300 6968
rect 1300 6008 1860 6928
rect 1940 6008 2300 6928
rect 1300 5968 2300 6008
rect 2600 6928 3600 6968
rect 2600 6008 3160 6928
rect 3240 6008 3600 6928
rect 2600 5968 3600 6008
rect 3900 6928 4900 6968
rect 3900 6008 4460 6928
rect 4540 6008 4900 6928
rect 3900 5968 4900 6008
rect 5200 6928 6200 6968
rect 5200 6008 5760 6928
rect 5840 6008 6200 6928
rect 5200 5968 6200 6008
rect 0 4892 1000 4932
rect 0 3972 360 4892
rect 440 3972 1000 4892
rect 0 3932 1000 3972
rect 1300 4892 2300 4932
rect 1300 3972 1660 4892
rect 1740 3972 2300 4892
rect 1300 3932 2300 3972
rect 2600 4892 3600 4932
rect 2600 3972 2960 4892
rect 3040 3972 3600 4892
rect 2600 3932 3600 3972
rect 3900 4892 4903 4932
rect 3900 3972 4260 4892
rect 4340 3972 4903 4892
rect 3900 3932 4903 3972
rect 5200 4892 6200 4932
rect 5200 3972 5560 4892
rect 5640 3972 6200 4892
rect 5200 3932 6200 3972
rect 0 2856 1000 2896
rect 0 1936 560 2856
rect 640 1936 1000 2856
rect 0 1896 1000 1936
rect 1300 2856 2300 2896
rect 1300 1936 1860 2856
rect 1940 1936 2300 2856
rect 1300 1896 2300 1936
rect 2600 2856 3600 2896
rect 2600 1936 3160 2856
rect 3240 1936 3600 2856
rect 2600 1896 3600 1936
rect 3900 2856 4900 2896
rect 3900 1936 4460 2856
rect 4540 1936 4900 2856
rect 3900 1896 4900 1936
rect 5200 2856 6200 2896
rect 5200 1936 5760 2856
rect 5840 1936 6200 2856
rect 5200 1896 6200 1936
rect 0 960 1000 1000
rect 0 40 360 960
rect 440 40 1000 960
rect 0 0 1000 40
rect 1300 960 2300 1000
rect 1300 40 1660 960
rect 1740 40 2300 960
rect 1300 0 2300 40
rect 2600 960 3600 1000
rect 2600 40 2960 960
rect 3040 40 3600 960
rect 2600 0 3600 40
rect 3900 960 4900 1000
rect 3900 40 4260 960
rect 4340 40 4900 960
rect 3900 0 4900 40
rect 5200 960 6200 1000
rect 5200 40 5560 960
rect 5640 40 6200 960
rect 5200 0 6200 40
<< mimcapcontact >>
rect 360 7904 440 8824
rect 1660 7904 1740 8824
rect 2960 7904 3040 8824
rect 4260 7904 4340 8824
rect 5560 7904 5640 8824
rect 560 6008 640 6928
rect 1860 6008 1940 6928
rect 3160 6008 3240 6928
rect 4460 6008 4540 6928
rect 5760 6008 5840 6928
rect 360 3972 440 4892
rect 1660 3972 1740 4892
rect 2960 3972 3040 4892
rect 4260 3972 4340 4892
rect 5560 3972 5640 4892
rect 560 1936 640 2856
rect 1860 1936 1940 2856
rect 3160 1936 3240 2856
rect 4460 1936 4540 2856
rect 5760 1936 5840 2856
rect 360 40 440 960
rect 1660 40 1740 960
rect 2960 40 3040 960
rect 4260 40 4340 960
rect 5560 40 5640 960
<< metal4 >>
rect -606 9212 -524 9213
rect -606 9132 -605 9212
rect -525 9132 -524 9212
rect -606 5700 -524 9132
rect 359 9212 441 9213
rect 359 9132 360 9212
rect 440 9132 441 9212
rect 359 8824 441 9132
rect 359 7904 360 8824
rect 440 7904 441 8824
rect 359 7903 441 7904
rect 1659 9212 1741 9213
rect 1659 9132 1660 9212
rect 1740 9132 1741 9212
rect 1659 8824 1741 9132
rect 1659 7904 1660 8824
rect 1740 7904 1741 8824
rect 1659 7903 1741 7904
rect 2959 9212 3041 9213
rect 2959 9132 2960 9212
rect 3040 9132 3041 9212
rect 2959 8824 3041 9132
rect 2959 7904 2960 8824
rect 3040 7904 3041 8824
rect 2959 7903 3041 7904
rect 4259 9212 4341 9213
rect 4259 9132 4260 9212
rect 4340 9132 4341 9212
rect 4259 8824 4341 9132
rect 4259 7904 4260 8824
rect 4340 7904 4341 8824
rect 4259 7903 4341 7904
rect 5559 9212 5641 9213
rect 5559 9132 5560 9212
rect 5640 9132 5641 9212
rect 5559 8824 5641 9132
rect 5559 7904 5560 8824
rect 5640 7904 5641 8824
rect 5559 7903 5641 7904
rect 359 7784 441 7785
rect 359 7704 360 7784
rect 440 7704 441 7784
rect 359 7596 441 7704
rect 359 7516 360 7596
rect 440 7516 441 7596
rect 359 7515 441 7516
rect 1659 7784 1741 7785
rect 1659 7704 1660 7784
rect 1740 7704 1741 7784
rect 1659 7596 1741 7704
rect 1659 7516 1660 7596
rect 1740 7516 1741 7596
rect 1659 7515 1741 7516
rect 2959 7784 3041 7785
rect 2959 7704 2960 7784
rect 3040 7704 3041 7784
rect 2959 7596 3041 7704
rect 2959 7516 2960 7596
rect 3040 7516 3041 7596
rect 2959 7515 3041 7516
rect 4259 7784 4341 7785
rect 4259 7704 4260 7784
rect 4340 7704 4341 7784
rect 4259 7596 4341 7704
rect 4259 7516 4260 7596
rect 4340 7516 4341 7596
rect 4259 7515 4341 7516
rect 5559 7784 5641 7785
rect 5559 7704 5560 7784
rect 5640 7704 5641 7784
rect 5559 7596 5641 7704
rect 5559 7516 5560 7596
rect 5640 7516 5641 7596
rect 5559 7515 5641 7516
rect 6724 7596 6806 7597
rect 6724 7516 6725 7596
rect 6805 7516 6806 7596
rect 3159 7456 3241 7457
rect 3159 7376 3160 7456
rect 3240 7376 3241 7456
rect 559 7316 641 7317
rect 559 7236 560 7316
rect 640 7236 641 7316
rect 559 7128 641 7236
rect 559 7048 560 7128
rect 640 7048 641 7128
rect 559 7047 641 7048
rect 1859 7316 1941 7317
rect 1859 7236 1860 7316
rect 1940 7236 1941 7316
rect 1859 7128 1941 7236
rect 1859 7048 1860 7128
rect 1940 7048 1941 7128
rect 1859 7047 1941 7048
rect 3159 7128 3241 7376
rect 6562 7456 6644 7457
rect 6562 7376 6563 7456
rect 6643 7376 6644 7456
rect 3159 7048 3160 7128
rect 3240 7048 3241 7128
rect 3159 7047 3241 7048
rect 4459 7316 4541 7317
rect 4459 7236 4460 7316
rect 4540 7236 4541 7316
rect 4459 7128 4541 7236
rect 4459 7048 4460 7128
rect 4540 7048 4541 7128
rect 4459 7047 4541 7048
rect 5759 7316 5841 7317
rect 5759 7236 5760 7316
rect 5840 7236 5841 7316
rect 5759 7128 5841 7236
rect 5759 7048 5760 7128
rect 5840 7048 5841 7128
rect 5759 7047 5841 7048
rect -606 5620 -605 5700
rect -525 5620 -524 5700
rect -606 5280 -524 5620
rect 559 6928 641 6929
rect 559 6008 560 6928
rect 640 6008 641 6928
rect 559 5700 641 6008
rect 559 5620 560 5700
rect 640 5620 641 5700
rect 559 5619 641 5620
rect 1859 6928 1941 6929
rect 1859 6008 1860 6928
rect 1940 6008 1941 6928
rect 1859 5700 1941 6008
rect 1859 5620 1860 5700
rect 1940 5620 1941 5700
rect 1859 5619 1941 5620
rect 3159 6928 3241 6929
rect 3159 6008 3160 6928
rect 3240 6008 3241 6928
rect -606 5200 -605 5280
rect -525 5200 -524 5280
rect -606 1628 -524 5200
rect -606 1548 -605 1628
rect -525 1548 -524 1628
rect -606 1348 -524 1548
rect -444 5560 -362 5561
rect -444 5480 -443 5560
rect -363 5480 -362 5560
rect -444 1488 -362 5480
rect 1659 5560 1741 5561
rect 1659 5480 1660 5560
rect 1740 5480 1741 5560
rect -282 5420 -200 5457
rect -282 5340 -281 5420
rect -201 5340 -200 5420
rect -282 5339 -200 5340
rect 359 5280 441 5281
rect 359 5200 360 5280
rect 440 5200 441 5280
rect 359 4892 441 5200
rect 359 3972 360 4892
rect 440 3972 441 4892
rect 359 3971 441 3972
rect 1659 4892 1741 5480
rect 3159 5560 3241 6008
rect 4459 6928 4541 6929
rect 4459 6008 4460 6928
rect 4540 6008 4541 6928
rect 4459 5700 4541 6008
rect 4459 5620 4460 5700
rect 4540 5620 4541 5700
rect 4459 5619 4541 5620
rect 5759 6928 5841 6929
rect 5759 6008 5760 6928
rect 5840 6008 5841 6928
rect 5759 5700 5841 6008
rect 5759 5620 5760 5700
rect 5840 5620 5841 5700
rect 5759 5619 5841 5620
rect 3159 5480 3160 5560
rect 3240 5480 3241 5560
rect 3159 5479 3241 5480
rect 4259 5560 4341 5561
rect 4259 5480 4260 5560
rect 4340 5480 4341 5560
rect 1659 3972 1660 4892
rect 1740 3972 1741 4892
rect 1659 3971 1741 3972
rect 2959 5420 3041 5421
rect 2959 5340 2960 5420
rect 3040 5340 3041 5420
rect 2959 4892 3041 5340
rect 2959 3972 2960 4892
rect 3040 3972 3041 4892
rect 2959 3971 3041 3972
rect 4259 4892 4341 5480
rect 4259 3972 4260 4892
rect 4340 3972 4341 4892
rect 4259 3971 4341 3972
rect 5559 5280 5641 5281
rect 5559 5200 5560 5280
rect 5640 5200 5641 5280
rect 5559 4892 5641 5200
rect 5559 3972 5560 4892
rect 5640 3972 5641 4892
rect 5559 3971 5641 3972
rect 359 3852 441 3853
rect 359 3772 360 3852
rect 440 3772 441 3852
rect 359 3664 441 3772
rect 359 3584 360 3664
rect 440 3584 441 3664
rect 359 3583 441 3584
rect 1659 3852 1741 3853
rect 1659 3772 1660 3852
rect 1740 3772 1741 3852
rect 1659 3524 1741 3772
rect 1659 3444 1660 3524
rect 1740 3444 1741 3524
rect 1659 3443 1741 3444
rect 2959 3852 3041 3853
rect 2959 3772 2960 3852
rect 3040 3772 3041 3852
rect 2959 3384 3041 3772
rect 4259 3852 4341 3853
rect 4259 3772 4260 3852
rect 4340 3772 4341 3852
rect 2959 3304 2960 3384
rect 3040 3304 3041 3384
rect 2959 3303 3041 3304
rect 3159 3524 3241 3525
rect 3159 3444 3160 3524
rect 3240 3444 3241 3524
rect 559 3244 641 3245
rect 559 3164 560 3244
rect 640 3164 641 3244
rect 559 3056 641 3164
rect 559 2976 560 3056
rect 640 2976 641 3056
rect 559 2975 641 2976
rect 1859 3244 1941 3245
rect 1859 3164 1860 3244
rect 1940 3164 1941 3244
rect 1859 3056 1941 3164
rect 1859 2976 1860 3056
rect 1940 2976 1941 3056
rect 1859 2975 1941 2976
rect 3159 3056 3241 3444
rect 4259 3524 4341 3772
rect 5559 3852 5641 3853
rect 5559 3772 5560 3852
rect 5640 3772 5641 3852
rect 5559 3664 5641 3772
rect 5559 3584 5560 3664
rect 5640 3584 5641 3664
rect 5559 3583 5641 3584
rect 4259 3444 4260 3524
rect 4340 3444 4341 3524
rect 4259 3443 4341 3444
rect 6562 3524 6644 7376
rect 6562 3444 6563 3524
rect 6643 3444 6644 3524
rect 6562 3443 6644 3444
rect 6724 7316 6806 7516
rect 6724 7236 6725 7316
rect 6805 7236 6806 7316
rect 6724 3664 6806 7236
rect 6724 3584 6725 3664
rect 6805 3584 6806 3664
rect 6400 3384 6482 3421
rect 6400 3304 6401 3384
rect 6481 3304 6482 3384
rect 6400 3303 6482 3304
rect 3159 2976 3160 3056
rect 3240 2976 3241 3056
rect 3159 2975 3241 2976
rect 4459 3244 4541 3245
rect 4459 3164 4460 3244
rect 4540 3164 4541 3244
rect 4459 3056 4541 3164
rect 4459 2976 4460 3056
rect 4540 2976 4541 3056
rect 4459 2975 4541 2976
rect 5759 3244 5841 3245
rect 5759 3164 5760 3244
rect 5840 3164 5841 3244
rect 5759 3056 5841 3164
rect 5759 2976 5760 3056
rect 5840 2976 5841 3056
rect 5759 2975 5841 2976
rect 6724 3244 6806 3584
rect 6724 3164 6725 3244
rect 6805 3164 6806 3244
rect 559 2856 641 2857
rect 559 1936 560 2856
rect 640 1936 641 2856
rect 559 1628 641 1936
rect 559 1548 560 1628
rect 640 1548 641 1628
rect 559 1547 641 1548
rect 1859 2856 1941 2857
rect 1859 1936 1860 2856
rect 1940 1936 1941 2856
rect 1859 1628 1941 1936
rect 1859 1548 1860 1628
rect 1940 1548 1941 1628
rect 1859 1547 1941 1548
rect 3159 2856 3241 2857
rect 3159 1936 3160 2856
rect 3240 1936 3241 2856
rect -444 1408 -443 1488
rect -363 1408 -362 1488
rect -444 1407 -362 1408
rect 3159 1488 3241 1936
rect 4459 2856 4541 2857
rect 4459 1936 4460 2856
rect 4540 1936 4541 2856
rect 4459 1628 4541 1936
rect 4459 1548 4460 1628
rect 4540 1548 4541 1628
rect 4459 1547 4541 1548
rect 5759 2856 5841 2857
rect 5759 1936 5760 2856
rect 5840 1936 5841 2856
rect 5759 1628 5841 1936
rect 5759 1548 5760 1628
rect 5840 1548 5841 1628
rect 5759 1547 5841 1548
rect 3159 1408 3160 1488
rect 3240 1408 3241 1488
rect 3159 1407 3241 1408
rect -606 1268 -605 1348
rect -525 1268 -524 1348
rect -606 -429 -524 1268
rect 359 1348 441 1349
rect 359 1268 360 1348
rect 440 1268 441 1348
rect 359 960 441 1268
rect 359 40 360 960
rect 440 40 441 960
rect 359 39 441 40
rect 1659 1348 1741 1349
rect 1659 1268 1660 1348
rect 1740 1268 1741 1348
rect 1659 960 1741 1268
rect 1659 40 1660 960
rect 1740 40 1741 960
rect 1659 39 1741 40
rect 2959 1348 3041 1349
rect 2959 1268 2960 1348
rect 3040 1268 3041 1348
rect 2959 960 3041 1268
rect 2959 40 2960 960
rect 3040 40 3041 960
rect 2959 39 3041 40
rect 4259 1348 4341 1349
rect 4259 1268 4260 1348
rect 4340 1268 4341 1348
rect 4259 960 4341 1268
rect 4259 40 4260 960
rect 4340 40 4341 960
rect 4259 39 4341 40
rect 5559 1348 5641 1349
rect 5559 1268 5560 1348
rect 5640 1268 5641 1348
rect 5559 960 5641 1268
rect 5559 40 5560 960
rect 5640 40 5641 960
rect 5559 39 5641 40
rect 359 -80 441 -79
rect 359 -160 360 -80
rect 440 -160 441 -80
rect 359 -268 441 -160
rect 359 -348 360 -268
rect 440 -348 441 -268
rect 359 -349 441 -348
rect 1659 -80 1741 -79
rect 1659 -160 1660 -80
rect 1740 -160 1741 -80
rect 1659 -268 1741 -160
rect 1659 -348 1660 -268
rect 1740 -348 1741 -268
rect 1659 -349 1741 -348
rect 2959 -80 3041 -79
rect 2959 -160 2960 -80
rect 3040 -160 3041 -80
rect 2959 -268 3041 -160
rect 2959 -348 2960 -268
rect 3040 -348 3041 -268
rect 2959 -349 3041 -348
rect 4259 -80 4341 -79
rect 4259 -160 4260 -80
rect 4340 -160 4341 -80
rect 4259 -268 4341 -160
rect 4259 -348 4260 -268
rect 4340 -348 4341 -268
rect 4259 -349 4341 -348
rect 5559 -80 5641 -79
rect 5559 -160 5560 -80
rect 5640 -160 5641 -80
rect 5559 -268 5641 -160
rect 5559 -348 5560 -268
rect 5640 -348 5641 -268
rect 5559 -349 5641 -348
rect 6724 -268 6806 3164
rect 6724 -348 6725 -268
rect 6805 -348 6806 -268
rect 6724 -429 6806 -348
rect -606 -511 6806 -429
rect -606 -612 -524 -511
rect -606 -692 -605 -612
rect -525 -692 -524 -612
rect -606 -693 -524 -692
<< labels >>
rlabel metal4 -282 5339 -230 5457 0 TOP1
port 1 nsew
rlabel metal4 6400 3303 6452 3421 0 BOT1
port 2 nsew
rlabel metal4 -444 1407 -392 5561 0 TOP2
port 3 nsew
rlabel metal4 6562 3443 6614 7457 0 BOT2
port 4 nsew
rlabel metal1 -706 -681 -648 -623 0 B
port 5 nsew
<< properties >>
string generator tests/cases/caparray_cases.tcl
<< end >>
