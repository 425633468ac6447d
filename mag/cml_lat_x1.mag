magic
tech ihp-sg13g2
timestamp 1797728493
<< checkpaint >>
rect -1000 -1000 3304 2134
<< nmos >>
rect 66 500 79 800
rect 117 500 130 800
rect 168 500 181 800
rect 219 500 232 800
rect 270 500 283 800
rect 321 500 334 800
rect 372 500 385 800
rect 423 500 436 800
rect 474 500 487 800
rect 525 500 538 800
rect 576 500 589 800
rect 627 500 640 800
rect 678 500 691 800
rect 729 500 742 800
rect 780 500 793 800
rect 831 500 844 800
rect 1143 500 1156 800
rect 1194 500 1207 800
rect 1245 500 1258 800
rect 1296 500 1309 800
rect 1347 500 1360 800
rect 1398 500 1411 800
rect 1449 500 1462 800
rect 1500 500 1513 800
rect 1551 500 1564 800
rect 1602 500 1615 800
rect 1653 500 1666 800
rect 1704 500 1717 800
rect 1755 500 1768 800
rect 1806 500 1819 800
rect 1857 500 1870 800
rect 1908 500 1921 800
rect 1959 500 1972 800
rect 2010 500 2023 800
rect 2061 500 2074 800
rect 2112 500 2125 800
rect 2163 500 2176 800
rect 2214 500 2227 800
rect 925 100 938 250
rect 976 100 989 250
rect 1027 100 1040 250
rect 1078 100 1091 250
<< ndiff >>
rect 32 793 66 800
rect 32 507 39 793
rect 55 507 66 793
rect 32 500 66 507
rect 79 793 117 800
rect 79 507 90 793
rect 106 507 117 793
rect 79 500 117 507
rect 130 793 168 800
rect 130 507 141 793
rect 157 507 168 793
rect 130 500 168 507
rect 181 793 219 800
rect 181 507 192 793
rect 208 507 219 793
rect 181 500 219 507
rect 232 793 270 800
rect 232 507 243 793
rect 259 507 270 793
rect 232 500 270 507
rect 283 793 321 800
rect 283 507 294 793
rect 310 507 321 793
rect 283 500 321 507
rect 334 793 372 800
rect 334 507 345 793
rect 361 507 372 793
rect 334 500 372 507
rect 385 793 423 800
rect 385 507 396 793
rect 412 507 423 793
rect 385 500 423 507
rect 436 793 474 800
rect 436 507 447 793
rect 463 507 474 793
rect 436 500 474 507
rect 487 793 525 800
rect 487 507 498 793
rect 514 507 525 793
rect 487 500 525 507
rect 538 793 576 800
rect 538 507 549 793
rect 565 507 576 793
rect 538 500 576 507
rect 589 793 627 800
rect 589 507 600 793
rect 616 507 627 793
rect 589 500 627 507
rect 640 793 678 800
rect 640 507 651 793
rect 667 507 678 793
rect 640 500 678 507
rect 691 793 729 800
rect 691 507 702 793
rect 718 507 729 793
rect 691 500 729 507
rect 742 793 780 800
rect 742 507 753 793
rect 769 507 780 793
rect 742 500 780 507
rect 793 793 831 800
rect 793 507 804 793
rect 820 507 831 793
rect 793 500 831 507
rect 844 793 878 800
rect 844 507 855 793
rect 871 507 878 793
rect 844 500 878 507
rect 1109 793 1143 800
rect 1109 507 1116 793
rect 1132 507 1143 793
rect 1109 500 1143 507
rect 1156 793 1194 800
rect 1156 507 1167 793
rect 1183 507 1194 793
rect 1156 500 1194 507
rect 1207 793 1245 800
rect 1207 507 1218 793
rect 1234 507 1245 793
rect 1207 500 1245 507
rect 1258 793 1296 800
rect 1258 507 1269 793
rect 1285 507 1296 793
rect 1258 500 1296 507
rect 1309 793 1347 800
rect 1309 507 1320 793
rect 1336 507 1347 793
rect 1309 500 1347 507
rect 1360 793 1398 800
rect 1360 507 1371 793
rect 1387 507 1398 793
rect 1360 500 1398 507
rect 1411 793 1449 800
rect 1411 507 1422 793
rect 1438 507 1449 793
rect 1411 500 1449 507
rect 1462 793 1500 800
rect 1462 507 1473 793
rect 1489 507 1500 793
rect 1462 500 1500 507
rect 1513 793 1551 800
rect 1513 507 1524 793
rect 1540 507 1551 793
rect 1513 500 1551 507
rect 1564 793 1602 800
rect 1564 507 1575 793
rect 1591 507 1602 793
rect 1564 500 1602 507
rect 1615 793 1653 800
rect 1615 507 1626 793
rect 1642 507 1653 793
rect 1615 500 1653 507
rect 1666 793 1704 800
rect 1666 507 1677 793
rect 1693 507 1704 793
rect 1666 500 1704 507
rect 1717 793 1755 800
rect 1717 507 1728 793
rect 1744 507 1755 793
rect 1717 500 1755 507
rect 1768 793 1806 800
rect 1768 507 1779 793
rect 1795 507 1806 793
rect 1768 500 1806 507
rect 1819 793 1857 800
rect 1819 507 1830 793
rect 1846 507 1857 793
rect 1819 500 1857 507
rect 1870 793 1908 800
rect 1870 507 1881 793
rect 1897 507 1908 793
rect 1870 500 1908 507
rect 1921 793 1959 800
rect 1921 507 1932 793
rect 1948 507 1959 793
rect 1921 500 1959 507
rect 1972 793 2010 800
rect 1972 507 1983 793
rect 1999 507 2010 793
rect 1972 500 2010 507
rect 2023 793 2061 800
rect 2023 507 2034 793
rect 2050 507 2061 793
rect 2023 500 2061 507
rect 2074 793 2112 800
rect 2074 507 2085 793
rect 2101 507 2112 793
rect 2074 500 2112 507
rect 2125 793 2163 800
rect 2125 507 2136 793
rect 2152 507 2163 793
rect 2125 500 2163 507
rect 2176 793 2214 800
rect 2176 507 2187 793
rect 2203 507 2214 793
rect 2176 500 2214 507
rect 2227 793 2261 800
rect 2227 507 2238 793
rect 2254 507 2261 793
rect 2227 500 2261 507
rect 891 243 925 250
rect 891 107 898 243
rect 914 107 925 243
rect 891 100 925 107
rect 938 243 976 250
rect 938 144 949 243
rect 965 144 976 243
rect 938 100 976 144
rect 989 243 1027 250
rect 989 107 1000 243
rect 1016 107 1027 243
rect 989 100 1027 107
rect 1040 243 1078 250
rect 1040 144 1051 243
rect 1067 144 1078 243
rect 1040 100 1078 144
rect 1091 243 1125 250
rect 1091 107 1102 243
rect 1118 107 1125 243
rect 1091 100 1125 107
<< ndiffc >>
rect 39 507 55 793
rect 90 507 106 793
rect 141 507 157 793
rect 192 507 208 793
rect 243 507 259 793
rect 294 507 310 793
rect 345 507 361 793
rect 396 507 412 793
rect 447 507 463 793
rect 498 507 514 793
rect 549 507 565 793
rect 600 507 616 793
rect 651 507 667 793
rect 702 507 718 793
rect 753 507 769 793
rect 804 507 820 793
rect 855 507 871 793
rect 1116 507 1132 793
rect 1167 507 1183 793
rect 1218 507 1234 793
rect 1269 507 1285 793
rect 1320 507 1336 793
rect 1371 507 1387 793
rect 1422 507 1438 793
rect 1473 507 1489 793
rect 1524 507 1540 793
rect 1575 507 1591 793
rect 1626 507 1642 793
rect 1677 507 1693 793
rect 1728 507 1744 793
rect 1779 507 1795 793
rect 1830 507 1846 793
rect 1881 507 1897 793
rect 1932 507 1948 793
rect 1983 507 1999 793
rect 2034 507 2050 793
rect 2085 507 2101 793
rect 2136 507 2152 793
rect 2187 507 2203 793
rect 2238 507 2254 793
rect 898 107 914 243
rect 949 144 965 243
rect 1000 107 1016 243
rect 1051 144 1067 243
rect 1102 107 1118 243
<< ptapdiff >>
rect 0 18 9 48
rect 2295 18 2304 48
<< ptapdiffcont >>
rect 9 18 2295 48
<< poly >>
rect 801 984 844 991
rect 801 948 808 984
rect 824 948 844 984
rect 801 941 844 948
rect 922 984 965 991
rect 922 948 942 984
rect 958 948 965 984
rect 922 941 965 948
rect 1065 984 1108 991
rect 1065 948 1072 984
rect 1088 948 1108 984
rect 1065 941 1108 948
rect 1186 984 1229 991
rect 1186 948 1206 984
rect 1222 948 1229 984
rect 1186 941 1229 948
rect 66 800 79 818
rect 117 800 130 818
rect 168 800 181 818
rect 219 800 232 818
rect 270 800 283 818
rect 321 800 334 818
rect 372 800 385 818
rect 423 800 436 818
rect 474 800 487 818
rect 525 800 538 818
rect 576 800 589 818
rect 627 800 640 818
rect 678 800 691 818
rect 729 800 742 818
rect 780 800 793 818
rect 831 800 844 818
rect 1143 800 1156 818
rect 1194 800 1207 818
rect 1245 800 1258 818
rect 1296 800 1309 818
rect 1347 800 1360 818
rect 1398 800 1411 818
rect 1449 800 1462 818
rect 1500 800 1513 818
rect 1551 800 1564 818
rect 1602 800 1615 818
rect 1653 800 1666 818
rect 1704 800 1717 818
rect 1755 800 1768 818
rect 1806 800 1819 818
rect 1857 800 1870 818
rect 1908 800 1921 818
rect 1959 800 1972 818
rect 2010 800 2023 818
rect 2061 800 2074 818
rect 2112 800 2125 818
rect 2163 800 2176 818
rect 2214 800 2227 818
rect 66 437 79 500
rect 117 437 130 500
rect 168 437 181 500
rect 219 437 232 500
rect 270 437 283 500
rect 321 437 334 500
rect 372 437 385 500
rect 423 437 436 500
rect 474 482 487 500
rect 525 482 538 500
rect 576 482 589 500
rect 627 482 640 500
rect 678 482 691 500
rect 729 482 742 500
rect 780 482 793 500
rect 831 482 844 500
rect 969 482 999 489
rect 474 466 976 482
rect 992 466 999 482
rect 969 459 999 466
rect 1017 482 1047 489
rect 1143 482 1156 500
rect 1194 482 1207 500
rect 1245 482 1258 500
rect 1296 482 1309 500
rect 1347 482 1360 500
rect 1398 482 1411 500
rect 1449 482 1462 500
rect 1500 482 1513 500
rect 1551 482 1564 500
rect 1602 482 1615 500
rect 1653 482 1666 500
rect 1017 466 1024 482
rect 1040 466 1666 482
rect 1017 459 1047 466
rect 921 437 951 444
rect 66 421 928 437
rect 944 421 951 437
rect 921 414 951 421
rect 1065 437 1095 444
rect 1704 437 1717 500
rect 1755 437 1768 500
rect 1806 437 1819 500
rect 1857 437 1870 500
rect 1908 437 1921 500
rect 1959 437 1972 500
rect 2010 437 2023 500
rect 2061 437 2074 500
rect 2112 437 2125 500
rect 2163 437 2176 500
rect 2214 437 2227 500
rect 1065 421 1072 437
rect 1088 421 2227 437
rect 1065 414 1095 421
rect 1209 329 1239 336
rect 925 313 1216 329
rect 1232 313 1239 329
rect 925 250 938 313
rect 976 250 989 313
rect 1209 306 1239 313
rect 1161 284 1191 291
rect 1027 268 1168 284
rect 1184 268 1191 284
rect 1027 250 1040 268
rect 1078 250 1091 268
rect 1161 261 1191 268
rect 925 82 938 100
rect 976 82 989 100
rect 1027 82 1040 100
rect 1078 82 1091 100
<< polycont >>
rect 808 948 824 984
rect 942 948 958 984
rect 1072 948 1088 984
rect 1206 948 1222 984
rect 976 466 992 482
rect 1024 466 1040 482
rect 928 421 944 437
rect 1072 421 1088 437
rect 1216 313 1232 329
rect 1168 268 1184 284
<< ppolyres >>
rect 844 941 922 991
rect 1108 941 1186 991
<< metal1 >>
rect 0 1008 2304 1134
rect 803 984 829 1008
rect 1201 984 1227 1008
rect 803 948 808 984
rect 824 948 829 984
rect 937 948 942 984
rect 958 948 963 984
rect 1067 976 1072 984
rect 1088 976 1093 984
rect 1067 956 1070 976
rect 1090 956 1093 976
rect 1067 948 1072 956
rect 1088 948 1093 956
rect 1201 948 1206 984
rect 1222 948 1227 984
rect 937 901 963 948
rect 1019 901 1045 906
rect 85 898 2259 901
rect 85 878 1022 898
rect 1042 878 2259 898
rect 85 875 2259 878
rect 85 793 111 875
rect 187 793 213 875
rect 289 793 315 875
rect 391 793 417 875
rect 1019 870 1045 875
rect 1067 848 1093 853
rect 493 845 1647 848
rect 493 825 1070 845
rect 1090 825 1647 845
rect 493 822 1647 825
rect 493 793 519 822
rect 595 793 621 822
rect 697 793 723 822
rect 799 793 825 822
rect 1067 817 1093 822
rect 1111 793 1137 822
rect 1213 793 1239 822
rect 1315 793 1341 822
rect 1417 793 1443 822
rect 1519 793 1545 822
rect 1621 793 1647 822
rect 1723 793 1749 875
rect 1825 793 1851 875
rect 1927 793 1953 875
rect 2029 793 2055 875
rect 2131 793 2157 875
rect 2233 793 2259 875
rect 34 507 39 793
rect 55 507 60 793
rect 85 507 90 793
rect 106 507 111 793
rect 136 507 141 793
rect 157 507 162 793
rect 187 507 192 793
rect 208 507 213 793
rect 238 507 243 793
rect 259 507 264 793
rect 289 507 294 793
rect 310 507 315 793
rect 340 507 345 793
rect 361 507 366 793
rect 391 507 396 793
rect 412 507 417 793
rect 442 507 447 793
rect 463 507 468 793
rect 493 507 498 793
rect 514 507 519 793
rect 544 507 549 793
rect 565 507 570 793
rect 595 507 600 793
rect 616 507 621 793
rect 646 507 651 793
rect 667 507 672 793
rect 697 507 702 793
rect 718 507 723 793
rect 748 507 753 793
rect 769 507 774 793
rect 799 507 804 793
rect 820 507 825 793
rect 850 507 855 793
rect 871 507 876 793
rect 1111 507 1116 793
rect 1132 507 1137 793
rect 1162 507 1167 793
rect 1183 507 1188 793
rect 1213 507 1218 793
rect 1234 507 1239 793
rect 1264 507 1269 793
rect 1285 507 1290 793
rect 1315 507 1320 793
rect 1336 507 1341 793
rect 1366 507 1371 793
rect 1387 507 1392 793
rect 1417 507 1422 793
rect 1438 507 1443 793
rect 1468 507 1473 793
rect 1489 507 1494 793
rect 1519 507 1524 793
rect 1540 507 1545 793
rect 1570 507 1575 793
rect 1591 507 1596 793
rect 1621 507 1626 793
rect 1642 507 1647 793
rect 1672 507 1677 793
rect 1693 507 1698 793
rect 1723 507 1728 793
rect 1744 507 1749 793
rect 1774 507 1779 793
rect 1795 507 1800 793
rect 1825 507 1830 793
rect 1846 507 1851 793
rect 1876 507 1881 793
rect 1897 507 1902 793
rect 1927 507 1932 793
rect 1948 507 1953 793
rect 1978 507 1983 793
rect 1999 507 2004 793
rect 2029 507 2034 793
rect 2050 507 2055 793
rect 2080 507 2085 793
rect 2101 507 2106 793
rect 2131 507 2136 793
rect 2152 507 2157 793
rect 2182 507 2187 793
rect 2203 507 2208 793
rect 2233 507 2238 793
rect 2254 507 2259 793
rect 34 390 60 507
rect 136 390 162 507
rect 238 390 264 507
rect 340 390 366 507
rect 442 390 468 507
rect 544 390 570 507
rect 646 390 672 507
rect 748 390 774 507
rect 850 390 876 507
rect 971 484 997 492
rect 971 464 974 484
rect 994 464 997 484
rect 971 456 997 464
rect 1019 484 1045 492
rect 1019 464 1022 484
rect 1042 464 1045 484
rect 1019 456 1045 464
rect 923 439 949 447
rect 923 419 926 439
rect 946 419 949 439
rect 923 411 949 419
rect 1067 439 1093 447
rect 1067 419 1070 439
rect 1090 419 1093 439
rect 1067 411 1093 419
rect 1162 390 1188 507
rect 1264 390 1290 507
rect 1366 390 1392 507
rect 1468 390 1494 507
rect 1570 390 1596 507
rect 1672 390 1698 507
rect 1774 390 1800 507
rect 1876 390 1902 507
rect 1978 390 2004 507
rect 2080 390 2106 507
rect 2182 390 2208 507
rect 34 360 970 390
rect 944 243 970 360
rect 1046 360 2208 390
rect 1046 243 1072 360
rect 1211 331 1237 339
rect 1211 311 1214 331
rect 1234 311 1237 331
rect 1211 303 1237 311
rect 1163 286 1189 294
rect 1163 266 1166 286
rect 1186 266 1189 286
rect 1163 258 1189 266
rect 893 126 898 243
rect 0 107 898 126
rect 914 126 919 243
rect 944 144 949 243
rect 965 144 970 243
rect 995 126 1000 243
rect 914 107 944 126
rect 970 107 1000 126
rect 1016 126 1021 243
rect 1046 144 1051 243
rect 1067 144 1072 243
rect 1097 126 1102 243
rect 1016 107 1046 126
rect 1072 107 1102 126
rect 1118 126 1123 243
rect 1118 107 2304 126
rect 0 48 2304 107
rect 0 18 9 48
rect 2295 18 2304 48
rect 0 0 2304 18
<< via1 >>
rect 1070 956 1072 976
rect 1072 956 1088 976
rect 1088 956 1090 976
rect 1022 878 1042 898
rect 1070 825 1090 845
rect 974 482 994 484
rect 974 466 976 482
rect 976 466 992 482
rect 992 466 994 482
rect 974 464 994 466
rect 1022 482 1042 484
rect 1022 466 1024 482
rect 1024 466 1040 482
rect 1040 466 1042 482
rect 1022 464 1042 466
rect 926 437 946 439
rect 926 421 928 437
rect 928 421 944 437
rect 944 421 946 437
rect 926 419 946 421
rect 1070 437 1090 439
rect 1070 421 1072 437
rect 1072 421 1088 437
rect 1088 421 1090 437
rect 1070 419 1090 421
rect 1214 329 1234 331
rect 1214 313 1216 329
rect 1216 313 1232 329
rect 1232 313 1234 329
rect 1214 311 1234 313
rect 1166 284 1186 286
rect 1166 268 1168 284
rect 1168 268 1184 284
rect 1184 268 1186 284
rect 1166 266 1186 268
<< metal2 >>
rect 926 439 946 990
rect 974 484 994 990
rect 974 456 994 464
rect 1022 898 1042 990
rect 1022 484 1042 878
rect 1022 456 1042 464
rect 1070 976 1090 990
rect 1070 845 1090 956
rect 926 411 946 419
rect 1070 439 1090 825
rect 1070 411 1090 419
rect 1166 286 1186 990
rect 1214 331 1234 990
rect 1214 303 1234 311
rect 1166 258 1186 266
<< metal3 >>
rect 0 546 2304 588
<< labels >>
flabel metal2 926 411 946 990 0 FreeSans 80 0 0 0 DP
port 1 nsew signal input
flabel metal2 974 456 994 990 0 FreeSans 80 0 0 0 DN
port 2 nsew signal input
flabel metal2 1214 303 1234 990 0 FreeSans 80 0 0 0 CKP
port 3 nsew signal input
flabel metal2 1166 258 1186 990 0 FreeSans 80 0 0 0 CKN
port 4 nsew signal input
flabel metal2 1070 411 1090 990 0 FreeSans 80 0 0 0 QP
port 5 nsew signal output
flabel metal2 1022 456 1042 990 0 FreeSans 80 0 0 0 QN
port 6 nsew signal output
flabel metal1 0 1008 2304 1134 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 0 9 126 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal3 0 546 2304 588 0 FreeSans 80 0 0 0 VBIAS
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2304 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
