magic
tech ihp-sg13g2
timestamp 1797726384
<< checkpaint >>
rect -1000 -1000 3592 2134
<< nmos >>
rect 58 500 71 700
rect 109 500 122 700
rect 160 500 173 700
rect 211 500 224 700
rect 262 500 275 700
rect 313 500 326 700
rect 364 500 377 700
rect 415 500 428 700
rect 466 500 479 700
rect 517 500 530 700
rect 568 500 581 700
rect 619 500 632 700
rect 670 500 683 700
rect 721 500 734 700
rect 772 500 785 700
rect 823 500 836 700
rect 874 500 887 700
rect 925 500 938 700
rect 976 500 989 700
rect 1027 500 1040 700
rect 1335 500 1348 700
rect 1386 500 1399 700
rect 1437 500 1450 700
rect 1488 500 1501 700
rect 1539 500 1552 700
rect 1590 500 1603 700
rect 1641 500 1654 700
rect 1692 500 1705 700
rect 1743 500 1756 700
rect 1794 500 1807 700
rect 1845 500 1858 700
rect 1896 500 1909 700
rect 1947 500 1960 700
rect 1998 500 2011 700
rect 2049 500 2062 700
rect 2100 500 2113 700
rect 2151 500 2164 700
rect 2202 500 2215 700
rect 2253 500 2266 700
rect 2304 500 2317 700
rect 2355 500 2368 700
rect 2406 500 2419 700
rect 2457 500 2470 700
rect 2508 500 2521 700
rect 1117 100 1130 250
rect 1168 100 1181 250
rect 1219 100 1232 250
rect 1270 100 1283 250
<< ndiff >>
rect 24 693 58 700
rect 24 507 31 693
rect 47 507 58 693
rect 24 500 58 507
rect 71 693 109 700
rect 71 507 82 693
rect 98 507 109 693
rect 71 500 109 507
rect 122 693 160 700
rect 122 507 133 693
rect 149 507 160 693
rect 122 500 160 507
rect 173 693 211 700
rect 173 507 184 693
rect 200 507 211 693
rect 173 500 211 507
rect 224 693 262 700
rect 224 507 235 693
rect 251 507 262 693
rect 224 500 262 507
rect 275 693 313 700
rect 275 507 286 693
rect 302 507 313 693
rect 275 500 313 507
rect 326 693 364 700
rect 326 507 337 693
rect 353 507 364 693
rect 326 500 364 507
rect 377 693 415 700
rect 377 507 388 693
rect 404 507 415 693
rect 377 500 415 507
rect 428 693 466 700
rect 428 507 439 693
rect 455 507 466 693
rect 428 500 466 507
rect 479 693 517 700
rect 479 507 490 693
rect 506 507 517 693
rect 479 500 517 507
rect 530 693 568 700
rect 530 507 541 693
rect 557 507 568 693
rect 530 500 568 507
rect 581 693 619 700
rect 581 507 592 693
rect 608 507 619 693
rect 581 500 619 507
rect 632 693 670 700
rect 632 507 643 693
rect 659 507 670 693
rect 632 500 670 507
rect 683 693 721 700
rect 683 507 694 693
rect 710 507 721 693
rect 683 500 721 507
rect 734 693 772 700
rect 734 507 745 693
rect 761 507 772 693
rect 734 500 772 507
rect 785 693 823 700
rect 785 507 796 693
rect 812 507 823 693
rect 785 500 823 507
rect 836 693 874 700
rect 836 507 847 693
rect 863 507 874 693
rect 836 500 874 507
rect 887 693 925 700
rect 887 507 898 693
rect 914 507 925 693
rect 887 500 925 507
rect 938 693 976 700
rect 938 507 949 693
rect 965 507 976 693
rect 938 500 976 507
rect 989 693 1027 700
rect 989 507 1000 693
rect 1016 507 1027 693
rect 989 500 1027 507
rect 1040 693 1074 700
rect 1040 507 1051 693
rect 1067 507 1074 693
rect 1040 500 1074 507
rect 1301 693 1335 700
rect 1301 507 1308 693
rect 1324 507 1335 693
rect 1301 500 1335 507
rect 1348 693 1386 700
rect 1348 507 1359 693
rect 1375 507 1386 693
rect 1348 500 1386 507
rect 1399 693 1437 700
rect 1399 507 1410 693
rect 1426 507 1437 693
rect 1399 500 1437 507
rect 1450 693 1488 700
rect 1450 507 1461 693
rect 1477 507 1488 693
rect 1450 500 1488 507
rect 1501 693 1539 700
rect 1501 507 1512 693
rect 1528 507 1539 693
rect 1501 500 1539 507
rect 1552 693 1590 700
rect 1552 507 1563 693
rect 1579 507 1590 693
rect 1552 500 1590 507
rect 1603 693 1641 700
rect 1603 507 1614 693
rect 1630 507 1641 693
rect 1603 500 1641 507
rect 1654 693 1692 700
rect 1654 507 1665 693
rect 1681 507 1692 693
rect 1654 500 1692 507
rect 1705 693 1743 700
rect 1705 507 1716 693
rect 1732 507 1743 693
rect 1705 500 1743 507
rect 1756 693 1794 700
rect 1756 507 1767 693
rect 1783 507 1794 693
rect 1756 500 1794 507
rect 1807 693 1845 700
rect 1807 507 1818 693
rect 1834 507 1845 693
rect 1807 500 1845 507
rect 1858 693 1896 700
rect 1858 507 1869 693
rect 1885 507 1896 693
rect 1858 500 1896 507
rect 1909 693 1947 700
rect 1909 507 1920 693
rect 1936 507 1947 693
rect 1909 500 1947 507
rect 1960 693 1998 700
rect 1960 507 1971 693
rect 1987 507 1998 693
rect 1960 500 1998 507
rect 2011 693 2049 700
rect 2011 507 2022 693
rect 2038 507 2049 693
rect 2011 500 2049 507
rect 2062 693 2100 700
rect 2062 507 2073 693
rect 2089 507 2100 693
rect 2062 500 2100 507
rect 2113 693 2151 700
rect 2113 507 2124 693
rect 2140 507 2151 693
rect 2113 500 2151 507
rect 2164 693 2202 700
rect 2164 507 2175 693
rect 2191 507 2202 693
rect 2164 500 2202 507
rect 2215 693 2253 700
rect 2215 507 2226 693
rect 2242 507 2253 693
rect 2215 500 2253 507
rect 2266 693 2304 700
rect 2266 507 2277 693
rect 2293 507 2304 693
rect 2266 500 2304 507
rect 2317 693 2355 700
rect 2317 507 2328 693
rect 2344 507 2355 693
rect 2317 500 2355 507
rect 2368 693 2406 700
rect 2368 507 2379 693
rect 2395 507 2406 693
rect 2368 500 2406 507
rect 2419 693 2457 700
rect 2419 507 2430 693
rect 2446 507 2457 693
rect 2419 500 2457 507
rect 2470 693 2508 700
rect 2470 507 2481 693
rect 2497 507 2508 693
rect 2470 500 2508 507
rect 2521 693 2555 700
rect 2521 507 2532 693
rect 2548 507 2555 693
rect 2521 500 2555 507
rect 1083 243 1117 250
rect 1083 107 1090 243
rect 1106 107 1117 243
rect 1083 100 1117 107
rect 1130 243 1168 250
rect 1130 144 1141 243
rect 1157 144 1168 243
rect 1130 100 1168 144
rect 1181 243 1219 250
rect 1181 107 1192 243
rect 1208 107 1219 243
rect 1181 100 1219 107
rect 1232 243 1270 250
rect 1232 144 1243 243
rect 1259 144 1270 243
rect 1232 100 1270 144
rect 1283 243 1317 250
rect 1283 107 1294 243
rect 1310 107 1317 243
rect 1283 100 1317 107
<< ndiffc >>
rect 31 507 47 693
rect 82 507 98 693
rect 133 507 149 693
rect 184 507 200 693
rect 235 507 251 693
rect 286 507 302 693
rect 337 507 353 693
rect 388 507 404 693
rect 439 507 455 693
rect 490 507 506 693
rect 541 507 557 693
rect 592 507 608 693
rect 643 507 659 693
rect 694 507 710 693
rect 745 507 761 693
rect 796 507 812 693
rect 847 507 863 693
rect 898 507 914 693
rect 949 507 965 693
rect 1000 507 1016 693
rect 1051 507 1067 693
rect 1308 507 1324 693
rect 1359 507 1375 693
rect 1410 507 1426 693
rect 1461 507 1477 693
rect 1512 507 1528 693
rect 1563 507 1579 693
rect 1614 507 1630 693
rect 1665 507 1681 693
rect 1716 507 1732 693
rect 1767 507 1783 693
rect 1818 507 1834 693
rect 1869 507 1885 693
rect 1920 507 1936 693
rect 1971 507 1987 693
rect 2022 507 2038 693
rect 2073 507 2089 693
rect 2124 507 2140 693
rect 2175 507 2191 693
rect 2226 507 2242 693
rect 2277 507 2293 693
rect 2328 507 2344 693
rect 2379 507 2395 693
rect 2430 507 2446 693
rect 2481 507 2497 693
rect 2532 507 2548 693
rect 1090 107 1106 243
rect 1141 144 1157 243
rect 1192 107 1208 243
rect 1243 144 1259 243
rect 1294 107 1310 243
<< ptapdiff >>
rect 0 18 9 48
rect 2583 18 2592 48
<< ptapdiffcont >>
rect 9 18 2583 48
<< poly >>
rect 991 884 1034 891
rect 991 848 998 884
rect 1014 848 1034 884
rect 991 841 1034 848
rect 1114 884 1157 891
rect 1114 848 1134 884
rect 1150 848 1157 884
rect 1114 841 1157 848
rect 1257 884 1300 891
rect 1257 848 1264 884
rect 1280 848 1300 884
rect 1257 841 1300 848
rect 1380 884 1423 891
rect 1380 848 1400 884
rect 1416 848 1423 884
rect 1380 841 1423 848
rect 58 700 71 718
rect 109 700 122 718
rect 160 700 173 718
rect 211 700 224 718
rect 262 700 275 718
rect 313 700 326 718
rect 364 700 377 718
rect 415 700 428 718
rect 466 700 479 718
rect 517 700 530 718
rect 568 700 581 718
rect 619 700 632 718
rect 670 700 683 718
rect 721 700 734 718
rect 772 700 785 718
rect 823 700 836 718
rect 874 700 887 718
rect 925 700 938 718
rect 976 700 989 718
rect 1027 700 1040 718
rect 1335 700 1348 718
rect 1386 700 1399 718
rect 1437 700 1450 718
rect 1488 700 1501 718
rect 1539 700 1552 718
rect 1590 700 1603 718
rect 1641 700 1654 718
rect 1692 700 1705 718
rect 1743 700 1756 718
rect 1794 700 1807 718
rect 1845 700 1858 718
rect 1896 700 1909 718
rect 1947 700 1960 718
rect 1998 700 2011 718
rect 2049 700 2062 718
rect 2100 700 2113 718
rect 2151 700 2164 718
rect 2202 700 2215 718
rect 2253 700 2266 718
rect 2304 700 2317 718
rect 2355 700 2368 718
rect 2406 700 2419 718
rect 2457 700 2470 718
rect 2508 700 2521 718
rect 58 437 71 500
rect 109 437 122 500
rect 160 437 173 500
rect 211 437 224 500
rect 262 437 275 500
rect 313 437 326 500
rect 364 437 377 500
rect 415 437 428 500
rect 466 437 479 500
rect 517 437 530 500
rect 568 482 581 500
rect 619 482 632 500
rect 670 482 683 500
rect 721 482 734 500
rect 772 482 785 500
rect 823 482 836 500
rect 874 482 887 500
rect 925 482 938 500
rect 976 482 989 500
rect 1027 482 1040 500
rect 1161 482 1191 489
rect 568 466 1168 482
rect 1184 466 1191 482
rect 1161 459 1191 466
rect 1209 482 1239 489
rect 1335 482 1348 500
rect 1386 482 1399 500
rect 1437 482 1450 500
rect 1488 482 1501 500
rect 1539 482 1552 500
rect 1590 482 1603 500
rect 1641 482 1654 500
rect 1692 482 1705 500
rect 1743 482 1756 500
rect 1794 482 1807 500
rect 1845 482 1858 500
rect 1896 482 1909 500
rect 1209 466 1216 482
rect 1232 466 1909 482
rect 1209 459 1239 466
rect 1113 437 1143 444
rect 58 421 1120 437
rect 1136 421 1143 437
rect 1113 414 1143 421
rect 1257 437 1287 444
rect 1947 437 1960 500
rect 1998 437 2011 500
rect 2049 437 2062 500
rect 2100 437 2113 500
rect 2151 437 2164 500
rect 2202 437 2215 500
rect 2253 437 2266 500
rect 2304 437 2317 500
rect 2355 437 2368 500
rect 2406 437 2419 500
rect 2457 437 2470 500
rect 2508 437 2521 500
rect 1257 421 1264 437
rect 1280 421 2521 437
rect 1257 414 1287 421
rect 1401 329 1431 336
rect 1117 313 1408 329
rect 1424 313 1431 329
rect 1117 250 1130 313
rect 1168 250 1181 313
rect 1401 306 1431 313
rect 1353 284 1383 291
rect 1219 268 1360 284
rect 1376 268 1383 284
rect 1219 250 1232 268
rect 1270 250 1283 268
rect 1353 261 1383 268
rect 1117 82 1130 100
rect 1168 82 1181 100
rect 1219 82 1232 100
rect 1270 82 1283 100
<< polycont >>
rect 998 848 1014 884
rect 1134 848 1150 884
rect 1264 848 1280 884
rect 1400 848 1416 884
rect 1168 466 1184 482
rect 1216 466 1232 482
rect 1120 421 1136 437
rect 1264 421 1280 437
rect 1408 313 1424 329
rect 1360 268 1376 284
<< ppolyres >>
rect 1034 841 1114 891
rect 1300 841 1380 891
<< metal1 >>
rect 0 1008 2592 1134
rect 993 884 1019 1008
rect 1395 884 1421 1008
rect 993 848 998 884
rect 1014 848 1019 884
rect 1129 848 1134 884
rect 1150 848 1155 884
rect 1259 876 1264 884
rect 1280 876 1285 884
rect 1259 856 1262 876
rect 1282 856 1285 876
rect 1259 848 1264 856
rect 1280 848 1285 856
rect 1395 848 1400 884
rect 1416 848 1421 884
rect 1129 801 1155 848
rect 1211 801 1237 806
rect 77 798 2502 801
rect 77 778 1214 798
rect 1234 778 2502 798
rect 77 775 2502 778
rect 77 693 103 775
rect 179 693 205 775
rect 281 693 307 775
rect 383 693 409 775
rect 485 693 511 775
rect 1211 770 1237 775
rect 1259 748 1285 753
rect 587 745 1890 748
rect 587 725 1262 745
rect 1282 725 1890 745
rect 587 722 1890 725
rect 587 693 613 722
rect 689 693 715 722
rect 791 693 817 722
rect 893 693 919 722
rect 995 693 1021 722
rect 1259 717 1285 722
rect 1354 693 1380 722
rect 1456 693 1482 722
rect 1558 693 1584 722
rect 1660 693 1686 722
rect 1762 693 1788 722
rect 1864 693 1890 722
rect 1966 693 1992 775
rect 2068 693 2094 775
rect 2170 693 2196 775
rect 2272 693 2298 775
rect 2374 693 2400 775
rect 2476 693 2502 775
rect 26 507 31 693
rect 47 507 52 693
rect 77 507 82 693
rect 98 507 103 693
rect 128 507 133 693
rect 149 507 154 693
rect 179 507 184 693
rect 200 507 205 693
rect 230 507 235 693
rect 251 507 256 693
rect 281 507 286 693
rect 302 507 307 693
rect 332 507 337 693
rect 353 507 358 693
rect 383 507 388 693
rect 404 507 409 693
rect 434 507 439 693
rect 455 507 460 693
rect 485 507 490 693
rect 506 507 511 693
rect 536 507 541 693
rect 557 507 562 693
rect 587 507 592 693
rect 608 507 613 693
rect 638 507 643 693
rect 659 507 664 693
rect 689 507 694 693
rect 710 507 715 693
rect 740 507 745 693
rect 761 507 766 693
rect 791 507 796 693
rect 812 507 817 693
rect 842 507 847 693
rect 863 507 868 693
rect 893 507 898 693
rect 914 507 919 693
rect 944 507 949 693
rect 965 507 970 693
rect 995 507 1000 693
rect 1016 507 1021 693
rect 1046 507 1051 693
rect 1067 507 1072 693
rect 26 390 52 507
rect 128 390 154 507
rect 230 390 256 507
rect 332 390 358 507
rect 434 390 460 507
rect 536 390 562 507
rect 638 390 664 507
rect 740 390 766 507
rect 842 390 868 507
rect 944 390 970 507
rect 1046 390 1072 507
rect 1303 507 1308 693
rect 1324 507 1329 693
rect 1354 507 1359 693
rect 1375 507 1380 693
rect 1405 507 1410 693
rect 1426 507 1431 693
rect 1456 507 1461 693
rect 1477 507 1482 693
rect 1507 507 1512 693
rect 1528 507 1533 693
rect 1558 507 1563 693
rect 1579 507 1584 693
rect 1609 507 1614 693
rect 1630 507 1635 693
rect 1660 507 1665 693
rect 1681 507 1686 693
rect 1711 507 1716 693
rect 1732 507 1737 693
rect 1762 507 1767 693
rect 1783 507 1788 693
rect 1813 507 1818 693
rect 1834 507 1839 693
rect 1864 507 1869 693
rect 1885 507 1890 693
rect 1915 507 1920 693
rect 1936 507 1941 693
rect 1966 507 1971 693
rect 1987 507 1992 693
rect 2017 507 2022 693
rect 2038 507 2043 693
rect 2068 507 2073 693
rect 2089 507 2094 693
rect 2119 507 2124 693
rect 2140 507 2145 693
rect 2170 507 2175 693
rect 2191 507 2196 693
rect 2221 507 2226 693
rect 2242 507 2247 693
rect 2272 507 2277 693
rect 2293 507 2298 693
rect 2323 507 2328 693
rect 2344 507 2349 693
rect 2374 507 2379 693
rect 2395 507 2400 693
rect 2425 507 2430 693
rect 2446 507 2451 693
rect 2476 507 2481 693
rect 2497 507 2502 693
rect 2527 507 2532 693
rect 2548 507 2553 693
rect 1163 484 1189 492
rect 1163 464 1166 484
rect 1186 464 1189 484
rect 1163 456 1189 464
rect 1211 484 1237 492
rect 1211 464 1214 484
rect 1234 464 1237 484
rect 1211 456 1237 464
rect 1115 439 1141 447
rect 1115 419 1118 439
rect 1138 419 1141 439
rect 1115 411 1141 419
rect 1259 439 1285 447
rect 1259 419 1262 439
rect 1282 419 1285 439
rect 1259 411 1285 419
rect 1303 390 1329 507
rect 1405 390 1431 507
rect 1507 390 1533 507
rect 1609 390 1635 507
rect 1711 390 1737 507
rect 1813 390 1839 507
rect 1915 390 1941 507
rect 2017 390 2043 507
rect 2119 390 2145 507
rect 2221 390 2247 507
rect 2323 390 2349 507
rect 2425 390 2451 507
rect 2527 390 2553 507
rect 26 360 1162 390
rect 1136 243 1162 360
rect 1238 360 2553 390
rect 1238 243 1264 360
rect 1403 331 1429 339
rect 1403 311 1406 331
rect 1426 311 1429 331
rect 1403 303 1429 311
rect 1355 286 1381 294
rect 1355 266 1358 286
rect 1378 266 1381 286
rect 1355 258 1381 266
rect 1085 126 1090 243
rect 0 107 1090 126
rect 1106 126 1111 243
rect 1136 144 1141 243
rect 1157 144 1162 243
rect 1187 126 1192 243
rect 1106 107 1136 126
rect 1162 107 1192 126
rect 1208 126 1213 243
rect 1238 144 1243 243
rect 1259 144 1264 243
rect 1289 126 1294 243
rect 1208 107 1238 126
rect 1264 107 1294 126
rect 1310 126 1315 243
rect 1310 107 2592 126
rect 0 48 2592 107
rect 0 18 9 48
rect 2583 18 2592 48
rect 0 0 2592 18
<< via1 >>
rect 1262 856 1264 876
rect 1264 856 1280 876
rect 1280 856 1282 876
rect 1214 778 1234 798
rect 1262 725 1282 745
rect 1166 482 1186 484
rect 1166 466 1168 482
rect 1168 466 1184 482
rect 1184 466 1186 482
rect 1166 464 1186 466
rect 1214 482 1234 484
rect 1214 466 1216 482
rect 1216 466 1232 482
rect 1232 466 1234 482
rect 1214 464 1234 466
rect 1118 437 1138 439
rect 1118 421 1120 437
rect 1120 421 1136 437
rect 1136 421 1138 437
rect 1118 419 1138 421
rect 1262 437 1282 439
rect 1262 421 1264 437
rect 1264 421 1280 437
rect 1280 421 1282 437
rect 1262 419 1282 421
rect 1406 329 1426 331
rect 1406 313 1408 329
rect 1408 313 1424 329
rect 1424 313 1426 329
rect 1406 311 1426 313
rect 1358 284 1378 286
rect 1358 268 1360 284
rect 1360 268 1376 284
rect 1376 268 1378 284
rect 1358 266 1378 268
<< metal2 >>
rect 1118 439 1138 990
rect 1166 484 1186 990
rect 1166 456 1186 464
rect 1214 798 1234 990
rect 1214 484 1234 778
rect 1214 456 1234 464
rect 1262 876 1282 990
rect 1262 745 1282 856
rect 1118 411 1138 419
rect 1262 439 1282 725
rect 1262 411 1282 419
rect 1358 286 1378 990
rect 1406 331 1426 990
rect 1406 303 1426 311
rect 1358 258 1378 266
<< metal3 >>
rect 0 546 2592 588
<< labels >>
flabel metal2 1118 411 1138 990 0 FreeSans 80 0 0 0 DP
port 1 nsew signal input
flabel metal2 1166 456 1186 990 0 FreeSans 80 0 0 0 DN
port 2 nsew signal input
flabel metal2 1406 303 1426 990 0 FreeSans 80 0 0 0 CKP
port 3 nsew signal input
flabel metal2 1358 258 1378 990 0 FreeSans 80 0 0 0 CKN
port 4 nsew signal input
flabel metal2 1262 411 1282 990 0 FreeSans 80 0 0 0 QP
port 5 nsew signal output
flabel metal2 1214 456 1234 990 0 FreeSans 80 0 0 0 QN
port 6 nsew signal output
flabel metal1 0 1008 2592 1134 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 0 9 126 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal3 0 546 2592 588 0 FreeSans 80 0 0 0 VBIAS
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2592 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
