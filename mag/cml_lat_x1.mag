magic
tech ihp-sg13g2
timestamp 1797784595
<< checkpaint >>
rect -1000 -1000 3160 2134
<< nwell >>
rect 0 756 2160 1103
<< nmos >>
rect 66 554 79 654
rect 117 554 130 654
rect 168 554 181 654
rect 219 554 232 654
rect 270 554 283 654
rect 321 554 334 654
rect 372 554 385 654
rect 423 554 436 654
rect 474 554 487 654
rect 525 554 538 654
rect 576 554 589 654
rect 627 554 640 654
rect 678 554 691 654
rect 729 554 742 654
rect 780 554 793 654
rect 831 554 844 654
rect 882 554 895 654
rect 933 554 946 654
rect 1239 554 1252 654
rect 1290 554 1303 654
rect 1341 554 1354 654
rect 1392 554 1405 654
rect 1443 554 1456 654
rect 1494 554 1507 654
rect 1545 554 1558 654
rect 1596 554 1609 654
rect 1647 554 1660 654
rect 1698 554 1711 654
rect 1749 554 1762 654
rect 1800 554 1813 654
rect 1851 554 1864 654
rect 1902 554 1915 654
rect 1953 554 1966 654
rect 2004 554 2017 654
rect 715 210 728 304
rect 766 210 779 304
rect 817 210 830 304
rect 868 210 881 304
rect 919 210 932 304
rect 970 210 983 304
rect 1021 210 1034 304
rect 1072 210 1085 304
rect 1123 210 1136 304
rect 1174 210 1187 304
rect 1225 210 1238 304
rect 1276 210 1289 304
rect 1327 210 1340 304
rect 1378 210 1391 304
rect 1429 210 1442 304
rect 1480 210 1493 304
<< pmos >>
rect 868 940 881 1030
rect 919 940 932 1030
rect 970 940 983 1030
rect 1021 940 1034 1030
rect 1072 940 1085 1030
rect 1123 940 1136 1030
rect 1174 940 1187 1030
rect 1225 940 1238 1030
rect 1276 940 1289 1030
rect 1327 940 1340 1030
<< ndiff >>
rect 32 647 66 654
rect 32 561 39 647
rect 55 561 66 647
rect 32 554 66 561
rect 79 647 117 654
rect 79 561 90 647
rect 106 561 117 647
rect 79 554 117 561
rect 130 647 168 654
rect 130 561 141 647
rect 157 561 168 647
rect 130 554 168 561
rect 181 647 219 654
rect 181 561 192 647
rect 208 561 219 647
rect 181 554 219 561
rect 232 647 270 654
rect 232 561 243 647
rect 259 561 270 647
rect 232 554 270 561
rect 283 647 321 654
rect 283 561 294 647
rect 310 561 321 647
rect 283 554 321 561
rect 334 647 372 654
rect 334 561 345 647
rect 361 561 372 647
rect 334 554 372 561
rect 385 647 423 654
rect 385 561 396 647
rect 412 561 423 647
rect 385 554 423 561
rect 436 647 474 654
rect 436 561 447 647
rect 463 561 474 647
rect 436 554 474 561
rect 487 647 525 654
rect 487 561 498 647
rect 514 561 525 647
rect 487 554 525 561
rect 538 647 576 654
rect 538 561 549 647
rect 565 561 576 647
rect 538 554 576 561
rect 589 647 627 654
rect 589 561 600 647
rect 616 561 627 647
rect 589 554 627 561
rect 640 647 678 654
rect 640 561 651 647
rect 667 561 678 647
rect 640 554 678 561
rect 691 647 729 654
rect 691 561 702 647
rect 718 561 729 647
rect 691 554 729 561
rect 742 647 780 654
rect 742 561 753 647
rect 769 561 780 647
rect 742 554 780 561
rect 793 647 831 654
rect 793 561 804 647
rect 820 561 831 647
rect 793 554 831 561
rect 844 647 882 654
rect 844 561 855 647
rect 871 561 882 647
rect 844 554 882 561
rect 895 647 933 654
rect 895 561 906 647
rect 922 561 933 647
rect 895 554 933 561
rect 946 647 980 654
rect 946 561 957 647
rect 973 561 980 647
rect 946 554 980 561
rect 1205 647 1239 654
rect 1205 561 1212 647
rect 1228 561 1239 647
rect 1205 554 1239 561
rect 1252 647 1290 654
rect 1252 561 1263 647
rect 1279 561 1290 647
rect 1252 554 1290 561
rect 1303 647 1341 654
rect 1303 561 1314 647
rect 1330 561 1341 647
rect 1303 554 1341 561
rect 1354 647 1392 654
rect 1354 561 1365 647
rect 1381 561 1392 647
rect 1354 554 1392 561
rect 1405 647 1443 654
rect 1405 561 1416 647
rect 1432 561 1443 647
rect 1405 554 1443 561
rect 1456 647 1494 654
rect 1456 561 1467 647
rect 1483 561 1494 647
rect 1456 554 1494 561
rect 1507 647 1545 654
rect 1507 561 1518 647
rect 1534 561 1545 647
rect 1507 554 1545 561
rect 1558 647 1596 654
rect 1558 561 1569 647
rect 1585 561 1596 647
rect 1558 554 1596 561
rect 1609 647 1647 654
rect 1609 561 1620 647
rect 1636 561 1647 647
rect 1609 554 1647 561
rect 1660 647 1698 654
rect 1660 561 1671 647
rect 1687 561 1698 647
rect 1660 554 1698 561
rect 1711 647 1749 654
rect 1711 561 1722 647
rect 1738 561 1749 647
rect 1711 554 1749 561
rect 1762 647 1800 654
rect 1762 561 1773 647
rect 1789 561 1800 647
rect 1762 554 1800 561
rect 1813 647 1851 654
rect 1813 561 1824 647
rect 1840 561 1851 647
rect 1813 554 1851 561
rect 1864 647 1902 654
rect 1864 561 1875 647
rect 1891 561 1902 647
rect 1864 554 1902 561
rect 1915 647 1953 654
rect 1915 561 1926 647
rect 1942 561 1953 647
rect 1915 554 1953 561
rect 1966 647 2004 654
rect 1966 561 1977 647
rect 1993 561 2004 647
rect 1966 554 2004 561
rect 2017 647 2051 654
rect 2017 561 2028 647
rect 2044 561 2051 647
rect 2017 554 2051 561
rect 681 297 715 304
rect 681 217 688 297
rect 704 217 715 297
rect 681 210 715 217
rect 728 297 766 304
rect 728 217 739 297
rect 755 217 766 297
rect 728 210 766 217
rect 779 297 817 304
rect 779 217 790 297
rect 806 217 817 297
rect 779 210 817 217
rect 830 297 868 304
rect 830 217 841 297
rect 857 217 868 297
rect 830 210 868 217
rect 881 297 919 304
rect 881 217 892 297
rect 908 217 919 297
rect 881 210 919 217
rect 932 297 970 304
rect 932 217 943 297
rect 959 217 970 297
rect 932 210 970 217
rect 983 297 1021 304
rect 983 217 994 297
rect 1010 217 1021 297
rect 983 210 1021 217
rect 1034 297 1072 304
rect 1034 217 1045 297
rect 1061 217 1072 297
rect 1034 210 1072 217
rect 1085 297 1123 304
rect 1085 217 1096 297
rect 1112 217 1123 297
rect 1085 210 1123 217
rect 1136 297 1174 304
rect 1136 217 1147 297
rect 1163 217 1174 297
rect 1136 210 1174 217
rect 1187 297 1225 304
rect 1187 217 1198 297
rect 1214 217 1225 297
rect 1187 210 1225 217
rect 1238 297 1276 304
rect 1238 217 1249 297
rect 1265 217 1276 297
rect 1238 210 1276 217
rect 1289 297 1327 304
rect 1289 217 1300 297
rect 1316 217 1327 297
rect 1289 210 1327 217
rect 1340 297 1378 304
rect 1340 217 1351 297
rect 1367 217 1378 297
rect 1340 210 1378 217
rect 1391 297 1429 304
rect 1391 217 1402 297
rect 1418 217 1429 297
rect 1391 210 1429 217
rect 1442 297 1480 304
rect 1442 217 1453 297
rect 1469 217 1480 297
rect 1442 210 1480 217
rect 1493 297 1527 304
rect 1493 217 1504 297
rect 1520 217 1527 297
rect 1493 210 1527 217
<< pdiff >>
rect 834 990 868 1030
rect 834 947 841 990
rect 857 947 868 990
rect 834 940 868 947
rect 881 1023 919 1030
rect 881 947 892 1023
rect 908 947 919 1023
rect 881 940 919 947
rect 932 990 970 1030
rect 932 947 943 990
rect 959 947 970 990
rect 932 940 970 947
rect 983 1023 1021 1030
rect 983 947 994 1023
rect 1010 947 1021 1023
rect 983 940 1021 947
rect 1034 990 1072 1030
rect 1034 947 1045 990
rect 1061 947 1072 990
rect 1034 940 1072 947
rect 1085 1023 1123 1030
rect 1085 947 1096 1023
rect 1112 947 1123 1023
rect 1085 940 1123 947
rect 1136 990 1174 1030
rect 1136 947 1147 990
rect 1163 947 1174 990
rect 1136 940 1174 947
rect 1187 1023 1225 1030
rect 1187 947 1198 1023
rect 1214 947 1225 1023
rect 1187 940 1225 947
rect 1238 990 1276 1030
rect 1238 947 1249 990
rect 1265 947 1276 990
rect 1238 940 1276 947
rect 1289 1023 1327 1030
rect 1289 947 1300 1023
rect 1316 947 1327 1023
rect 1289 940 1327 947
rect 1340 990 1374 1030
rect 1340 947 1351 990
rect 1367 947 1374 990
rect 1340 940 1374 947
<< ndiffc >>
rect 39 561 55 647
rect 90 561 106 647
rect 141 561 157 647
rect 192 561 208 647
rect 243 561 259 647
rect 294 561 310 647
rect 345 561 361 647
rect 396 561 412 647
rect 447 561 463 647
rect 498 561 514 647
rect 549 561 565 647
rect 600 561 616 647
rect 651 561 667 647
rect 702 561 718 647
rect 753 561 769 647
rect 804 561 820 647
rect 855 561 871 647
rect 906 561 922 647
rect 957 561 973 647
rect 1212 561 1228 647
rect 1263 561 1279 647
rect 1314 561 1330 647
rect 1365 561 1381 647
rect 1416 561 1432 647
rect 1467 561 1483 647
rect 1518 561 1534 647
rect 1569 561 1585 647
rect 1620 561 1636 647
rect 1671 561 1687 647
rect 1722 561 1738 647
rect 1773 561 1789 647
rect 1824 561 1840 647
rect 1875 561 1891 647
rect 1926 561 1942 647
rect 1977 561 1993 647
rect 2028 561 2044 647
rect 688 217 704 297
rect 739 217 755 297
rect 790 217 806 297
rect 841 217 857 297
rect 892 217 908 297
rect 943 217 959 297
rect 994 217 1010 297
rect 1045 217 1061 297
rect 1096 217 1112 297
rect 1147 217 1163 297
rect 1198 217 1214 297
rect 1249 217 1265 297
rect 1300 217 1316 297
rect 1351 217 1367 297
rect 1402 217 1418 297
rect 1453 217 1469 297
rect 1504 217 1520 297
<< pdiffc >>
rect 841 947 857 990
rect 892 947 908 1023
rect 943 947 959 990
rect 994 947 1010 1023
rect 1045 947 1061 990
rect 1096 947 1112 1023
rect 1147 947 1163 990
rect 1198 947 1214 1023
rect 1249 947 1265 990
rect 1300 947 1316 1023
rect 1351 947 1367 990
<< nsubdiff >>
rect 24 1068 774 1075
rect 24 1038 31 1068
rect 767 1038 774 1068
rect 1434 1068 2136 1075
rect 24 1031 774 1038
rect 1434 1038 1441 1068
rect 2129 1038 2136 1068
rect 1434 1031 2136 1038
<< ptapdiff >>
rect 0 18 9 48
rect 2151 18 2160 48
<< nsubdiffcont >>
rect 31 1038 767 1068
rect 1441 1038 2129 1068
<< ptapdiffcont >>
rect 9 18 2151 48
<< poly >>
rect 868 1030 881 1048
rect 919 1030 932 1048
rect 970 1030 983 1048
rect 1021 1030 1034 1048
rect 1072 1030 1085 1048
rect 1123 1030 1136 1048
rect 1174 1030 1187 1048
rect 1225 1030 1238 1048
rect 1276 1030 1289 1048
rect 1327 1030 1340 1048
rect 868 922 881 940
rect 919 922 932 940
rect 970 922 983 940
rect 1021 922 1034 940
rect 1072 922 1085 940
rect 1123 922 1136 940
rect 1174 922 1187 940
rect 1225 922 1238 940
rect 1276 922 1289 940
rect 1327 922 1340 940
rect 2106 922 2136 929
rect 868 906 2113 922
rect 2129 906 2136 922
rect 2106 899 2136 906
rect 78 859 121 866
rect 78 773 85 859
rect 101 773 121 859
rect 78 766 121 773
rect 821 859 864 866
rect 821 773 841 859
rect 857 773 864 859
rect 821 766 864 773
rect 1161 859 1204 866
rect 1161 773 1168 859
rect 1184 773 1204 859
rect 1161 766 1204 773
rect 1904 859 1947 866
rect 1904 773 1924 859
rect 1940 773 1947 859
rect 1904 766 1947 773
rect 66 654 79 672
rect 117 654 130 672
rect 168 654 181 672
rect 219 654 232 672
rect 270 654 283 672
rect 321 654 334 672
rect 372 654 385 672
rect 423 654 436 672
rect 474 654 487 672
rect 525 654 538 672
rect 576 654 589 672
rect 627 654 640 672
rect 678 654 691 672
rect 729 654 742 672
rect 780 654 793 672
rect 831 654 844 672
rect 882 654 895 672
rect 933 654 946 672
rect 1239 654 1252 672
rect 1290 654 1303 672
rect 1341 654 1354 672
rect 1392 654 1405 672
rect 1443 654 1456 672
rect 1494 654 1507 672
rect 1545 654 1558 672
rect 1596 654 1609 672
rect 1647 654 1660 672
rect 1698 654 1711 672
rect 1749 654 1762 672
rect 1800 654 1813 672
rect 1851 654 1864 672
rect 1902 654 1915 672
rect 1953 654 1966 672
rect 2004 654 2017 672
rect 66 491 79 554
rect 117 491 130 554
rect 168 491 181 554
rect 219 491 232 554
rect 270 491 283 554
rect 321 491 334 554
rect 372 491 385 554
rect 423 491 436 554
rect 474 491 487 554
rect 525 536 538 554
rect 576 536 589 554
rect 627 536 640 554
rect 678 536 691 554
rect 729 536 742 554
rect 780 536 793 554
rect 831 536 844 554
rect 882 536 895 554
rect 933 536 946 554
rect 1065 536 1095 543
rect 525 520 1072 536
rect 1088 520 1095 536
rect 1065 513 1095 520
rect 1113 536 1143 543
rect 1239 536 1252 554
rect 1290 536 1303 554
rect 1341 536 1354 554
rect 1392 536 1405 554
rect 1443 536 1456 554
rect 1494 536 1507 554
rect 1545 536 1558 554
rect 1596 536 1609 554
rect 1113 520 1120 536
rect 1136 520 1609 536
rect 1113 513 1143 520
rect 1017 491 1047 498
rect 66 475 1024 491
rect 1040 475 1047 491
rect 1017 468 1047 475
rect 1161 491 1191 498
rect 1647 491 1660 554
rect 1698 491 1711 554
rect 1749 491 1762 554
rect 1800 491 1813 554
rect 1851 491 1864 554
rect 1902 491 1915 554
rect 1953 491 1966 554
rect 2004 491 2017 554
rect 1161 475 1168 491
rect 1184 475 2017 491
rect 1161 468 1191 475
rect 1593 383 1623 390
rect 715 367 1600 383
rect 1616 367 1623 383
rect 715 304 728 367
rect 766 304 779 367
rect 817 304 830 367
rect 868 304 881 367
rect 919 304 932 367
rect 970 304 983 367
rect 1021 304 1034 367
rect 1072 304 1085 367
rect 1593 360 1623 367
rect 1545 338 1575 345
rect 1123 322 1552 338
rect 1568 322 1575 338
rect 1123 304 1136 322
rect 1174 304 1187 322
rect 1225 304 1238 322
rect 1276 304 1289 322
rect 1327 304 1340 322
rect 1378 304 1391 322
rect 1429 304 1442 322
rect 1480 304 1493 322
rect 1545 315 1575 322
rect 715 192 728 210
rect 766 192 779 210
rect 817 192 830 210
rect 868 192 881 210
rect 919 192 932 210
rect 970 192 983 210
rect 1021 192 1034 210
rect 1072 192 1085 210
rect 1123 192 1136 210
rect 1174 192 1187 210
rect 1225 192 1238 210
rect 1276 192 1289 210
rect 1327 192 1340 210
rect 1378 192 1391 210
rect 1429 192 1442 210
rect 1480 192 1493 210
<< polycont >>
rect 2113 906 2129 922
rect 85 773 101 859
rect 841 773 857 859
rect 1168 773 1184 859
rect 1924 773 1940 859
rect 1072 520 1088 536
rect 1120 520 1136 536
rect 1024 475 1040 491
rect 1168 475 1184 491
rect 1600 367 1616 383
rect 1552 322 1568 338
<< ppolyres >>
rect 121 766 821 866
rect 1204 766 1904 866
<< metal1 >>
rect 0 1068 2160 1134
rect 0 1038 31 1068
rect 767 1038 1441 1068
rect 2129 1038 2160 1068
rect 0 1023 2160 1038
rect 0 1008 892 1023
rect 80 859 106 1008
rect 80 773 85 859
rect 101 773 106 859
rect 836 947 841 990
rect 857 947 862 990
rect 887 947 892 1008
rect 908 1008 994 1023
rect 908 947 913 1008
rect 938 947 943 990
rect 959 947 964 990
rect 989 947 994 1008
rect 1010 1008 1096 1023
rect 1010 947 1015 1008
rect 1040 947 1045 990
rect 1061 947 1066 990
rect 1091 947 1096 1008
rect 1112 1008 1198 1023
rect 1112 947 1117 1008
rect 1142 947 1147 990
rect 1163 947 1168 990
rect 1193 947 1198 1008
rect 1214 1008 1300 1023
rect 1214 947 1219 1008
rect 1244 947 1249 990
rect 1265 947 1270 990
rect 1295 947 1300 1008
rect 1316 1008 2160 1023
rect 1316 947 1321 1008
rect 1346 947 1351 990
rect 1367 947 1372 990
rect 836 916 862 947
rect 938 916 964 947
rect 1040 916 1066 947
rect 836 890 1066 916
rect 1142 921 1168 947
rect 1142 916 1189 921
rect 1244 916 1270 947
rect 1346 916 1372 947
rect 1142 913 1372 916
rect 1142 893 1166 913
rect 1186 893 1372 913
rect 1142 890 1372 893
rect 836 859 862 890
rect 836 773 841 859
rect 857 773 862 859
rect 1163 859 1189 890
rect 1163 773 1168 859
rect 1184 773 1189 859
rect 1919 859 1945 1008
rect 1919 773 1924 859
rect 1940 773 1945 859
rect 2108 922 2134 927
rect 2108 906 2113 922
rect 2129 906 2134 922
rect 836 755 862 773
rect 1115 755 1141 760
rect 34 752 1998 755
rect 34 732 1118 752
rect 1138 732 1998 752
rect 34 729 1998 732
rect 34 647 60 729
rect 136 647 162 729
rect 238 647 264 729
rect 340 647 366 729
rect 442 647 468 729
rect 1115 724 1141 729
rect 1163 702 1189 707
rect 544 699 1590 702
rect 544 679 1166 699
rect 1186 679 1590 699
rect 544 676 1590 679
rect 544 647 570 676
rect 646 647 672 676
rect 748 647 774 676
rect 850 647 876 676
rect 952 647 978 676
rect 1163 671 1189 676
rect 1258 647 1284 676
rect 1360 647 1386 676
rect 1462 647 1488 676
rect 1564 647 1590 676
rect 1666 647 1692 729
rect 1768 647 1794 729
rect 1870 647 1896 729
rect 1972 647 1998 729
rect 34 561 39 647
rect 55 561 60 647
rect 85 561 90 647
rect 106 561 111 647
rect 136 561 141 647
rect 157 561 162 647
rect 187 561 192 647
rect 208 561 213 647
rect 238 561 243 647
rect 259 561 264 647
rect 289 561 294 647
rect 310 561 315 647
rect 340 561 345 647
rect 361 561 366 647
rect 391 561 396 647
rect 412 561 417 647
rect 442 561 447 647
rect 463 561 468 647
rect 493 561 498 647
rect 514 561 519 647
rect 544 561 549 647
rect 565 561 570 647
rect 595 561 600 647
rect 616 561 621 647
rect 646 561 651 647
rect 667 561 672 647
rect 697 561 702 647
rect 718 561 723 647
rect 748 561 753 647
rect 769 561 774 647
rect 799 561 804 647
rect 820 561 825 647
rect 850 561 855 647
rect 871 561 876 647
rect 901 561 906 647
rect 922 561 927 647
rect 952 561 957 647
rect 973 561 978 647
rect 1207 561 1212 647
rect 1228 561 1233 647
rect 1258 561 1263 647
rect 1279 561 1284 647
rect 1309 561 1314 647
rect 1330 561 1335 647
rect 1360 561 1365 647
rect 1381 561 1386 647
rect 1411 561 1416 647
rect 1432 561 1437 647
rect 1462 561 1467 647
rect 1483 561 1488 647
rect 1513 561 1518 647
rect 1534 561 1539 647
rect 1564 561 1569 647
rect 1585 561 1590 647
rect 1615 561 1620 647
rect 1636 561 1641 647
rect 1666 561 1671 647
rect 1687 561 1692 647
rect 1717 561 1722 647
rect 1738 561 1743 647
rect 1768 561 1773 647
rect 1789 561 1794 647
rect 1819 561 1824 647
rect 1840 561 1845 647
rect 1870 561 1875 647
rect 1891 561 1896 647
rect 1921 561 1926 647
rect 1942 561 1947 647
rect 1972 561 1977 647
rect 1993 561 1998 647
rect 2023 561 2028 647
rect 2044 561 2049 647
rect 85 444 111 561
rect 187 444 213 561
rect 289 444 315 561
rect 391 444 417 561
rect 493 444 519 561
rect 595 444 621 561
rect 697 444 723 561
rect 799 444 825 561
rect 901 444 927 561
rect 1067 538 1093 546
rect 1067 518 1070 538
rect 1090 518 1093 538
rect 1067 510 1093 518
rect 1115 538 1141 546
rect 1115 518 1118 538
rect 1138 518 1141 538
rect 1115 510 1141 518
rect 1019 493 1045 501
rect 1019 473 1022 493
rect 1042 473 1045 493
rect 1019 465 1045 473
rect 1163 493 1189 501
rect 1163 473 1166 493
rect 1186 473 1189 493
rect 1163 465 1189 473
rect 1207 444 1233 561
rect 1309 444 1335 561
rect 1411 444 1437 561
rect 1513 444 1539 561
rect 1615 444 1641 561
rect 1717 444 1743 561
rect 1819 444 1845 561
rect 1921 444 1947 561
rect 2023 444 2049 561
rect 85 414 1066 444
rect 734 297 760 414
rect 836 297 862 414
rect 938 297 964 414
rect 1040 297 1066 414
rect 1142 414 2049 444
rect 1142 297 1168 414
rect 1244 297 1270 414
rect 1346 297 1372 414
rect 1448 297 1474 414
rect 1595 385 1621 393
rect 1595 365 1598 385
rect 1618 365 1621 385
rect 1595 357 1621 365
rect 1547 340 1573 348
rect 1547 320 1550 340
rect 1570 320 1573 340
rect 1547 312 1573 320
rect 683 217 688 297
rect 704 217 709 297
rect 734 217 739 297
rect 755 217 760 297
rect 785 217 790 297
rect 806 217 811 297
rect 836 217 841 297
rect 857 217 862 297
rect 887 217 892 297
rect 908 217 913 297
rect 938 217 943 297
rect 959 217 964 297
rect 989 217 994 297
rect 1010 217 1015 297
rect 1040 217 1045 297
rect 1061 217 1066 297
rect 1091 217 1096 297
rect 1112 217 1117 297
rect 1142 217 1147 297
rect 1163 217 1168 297
rect 1193 217 1198 297
rect 1214 217 1219 297
rect 1244 217 1249 297
rect 1265 217 1270 297
rect 1295 217 1300 297
rect 1316 217 1321 297
rect 1346 217 1351 297
rect 1367 217 1372 297
rect 1397 217 1402 297
rect 1418 217 1423 297
rect 1448 217 1453 297
rect 1469 217 1474 297
rect 1499 217 1504 297
rect 1520 217 1525 297
rect 683 126 709 217
rect 785 126 811 217
rect 887 126 913 217
rect 989 126 1015 217
rect 1091 126 1117 217
rect 1193 126 1219 217
rect 1295 126 1321 217
rect 1397 126 1423 217
rect 1499 126 1525 217
rect 2108 126 2134 906
rect 0 48 2160 126
rect 0 18 9 48
rect 2151 18 2160 48
rect 0 0 2160 18
<< via1 >>
rect 1166 893 1186 913
rect 1118 732 1138 752
rect 1166 679 1186 699
rect 1070 536 1090 538
rect 1070 520 1072 536
rect 1072 520 1088 536
rect 1088 520 1090 536
rect 1070 518 1090 520
rect 1118 536 1138 538
rect 1118 520 1120 536
rect 1120 520 1136 536
rect 1136 520 1138 536
rect 1118 518 1138 520
rect 1022 491 1042 493
rect 1022 475 1024 491
rect 1024 475 1040 491
rect 1040 475 1042 491
rect 1022 473 1042 475
rect 1166 491 1186 493
rect 1166 475 1168 491
rect 1168 475 1184 491
rect 1184 475 1186 491
rect 1166 473 1186 475
rect 1598 383 1618 385
rect 1598 367 1600 383
rect 1600 367 1616 383
rect 1616 367 1618 383
rect 1598 365 1618 367
rect 1550 338 1570 340
rect 1550 322 1552 338
rect 1552 322 1568 338
rect 1568 322 1570 338
rect 1550 320 1570 322
<< metal2 >>
rect 1022 493 1042 990
rect 1070 538 1090 990
rect 1070 510 1090 518
rect 1118 752 1138 990
rect 1118 538 1138 732
rect 1118 510 1138 518
rect 1166 913 1186 990
rect 1166 699 1186 893
rect 1022 465 1042 473
rect 1166 493 1186 679
rect 1166 465 1186 473
rect 1550 340 1570 990
rect 1598 385 1618 990
rect 1598 357 1618 365
rect 1550 312 1570 320
<< metal3 >>
rect 0 546 2160 588
<< labels >>
flabel metal2 1022 465 1042 990 0 FreeSans 80 0 0 0 DP
port 1 nsew signal input
flabel metal2 1070 510 1090 990 0 FreeSans 80 0 0 0 DN
port 2 nsew signal input
flabel metal2 1598 357 1618 990 0 FreeSans 80 0 0 0 CKP
port 3 nsew signal input
flabel metal2 1550 312 1570 990 0 FreeSans 80 0 0 0 CKN
port 4 nsew signal input
flabel metal2 1166 465 1186 990 0 FreeSans 80 0 0 0 QP
port 5 nsew signal output
flabel metal2 1118 510 1138 990 0 FreeSans 80 0 0 0 QN
port 6 nsew signal output
flabel metal1 0 1008 2160 1134 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 0 2160 126 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal3 0 546 2160 588 0 FreeSans 80 0 0 0 VBIAS
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2160 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
