magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797779264
<< checkpaint >>
rect -2000 -2000 7472 4268
<< nmos >>
rect 270 1524 296 1924
rect 372 1524 398 1924
rect 474 1524 500 1924
rect 576 1524 602 1924
rect 678 1524 704 1924
rect 780 1524 806 1924
rect 882 1524 908 1924
rect 984 1524 1010 1924
rect 1086 1524 1112 1924
rect 1188 1524 1214 1924
rect 1290 1524 1316 1924
rect 1392 1524 1418 1924
rect 1494 1524 1520 1924
rect 1596 1524 1622 1924
rect 1698 1524 1724 1924
rect 1800 1524 1826 1924
rect 1902 1524 1928 1924
rect 2004 1524 2030 1924
rect 2106 1524 2132 1924
rect 2208 1524 2234 1924
rect 2310 1524 2336 1924
rect 2412 1524 2438 1924
rect 2514 1524 2540 1924
rect 2616 1524 2642 1924
rect 270 876 296 1276
rect 372 876 398 1276
rect 474 876 500 1276
rect 576 876 602 1276
rect 678 876 704 1276
rect 780 876 806 1276
rect 882 876 908 1276
rect 984 876 1010 1276
rect 1086 876 1112 1276
rect 1188 876 1214 1276
rect 1290 876 1316 1276
rect 1392 876 1418 1276
rect 1494 876 1520 1276
rect 1596 876 1622 1276
rect 1698 876 1724 1276
rect 1800 876 1826 1276
rect 1902 876 1928 1276
rect 2004 876 2030 1276
rect 2106 876 2132 1276
rect 2208 876 2234 1276
rect 2310 876 2336 1276
rect 2412 876 2438 1276
rect 2514 876 2540 1276
rect 2616 876 2642 1276
rect 3146 916 3172 1516
rect 3248 916 3274 1516
rect 3350 916 3376 1516
rect 3452 916 3478 1516
rect 3554 916 3580 1516
rect 3656 916 3682 1516
rect 3758 916 3784 1516
rect 3860 916 3886 1516
rect 3962 916 3988 1516
rect 4064 916 4090 1516
rect 4166 916 4192 1516
rect 4268 916 4294 1516
rect 4370 916 4396 1516
rect 4472 916 4498 1516
rect 4574 916 4600 1516
rect 4676 916 4702 1516
rect 4778 916 4804 1516
rect 4880 916 4906 1516
rect 4982 916 5008 1516
rect 5084 916 5110 1516
rect 614 200 714 600
rect 790 200 890 600
rect 966 200 1066 600
rect 1142 200 1242 600
rect 1318 200 1418 600
rect 1494 200 1594 600
rect 1670 200 1770 600
rect 1846 200 1946 600
rect 2022 200 2122 600
rect 2198 200 2298 600
rect 2630 200 2730 600
rect 2806 200 2906 600
rect 2982 200 3082 600
rect 3158 200 3258 600
rect 3334 200 3434 600
rect 3510 200 3610 600
rect 3686 200 3786 600
rect 3862 200 3962 600
rect 4038 200 4138 600
rect 4214 200 4314 600
rect 4390 200 4490 600
rect 4566 200 4666 600
rect 4742 200 4842 600
rect 4918 200 5018 600
rect 5094 200 5194 600
rect 5270 200 5370 600
<< ndiff >>
rect 202 1910 270 1924
rect 202 1538 216 1910
rect 248 1538 270 1910
rect 202 1524 270 1538
rect 296 1910 372 1924
rect 296 1538 318 1910
rect 350 1538 372 1910
rect 296 1524 372 1538
rect 398 1910 474 1924
rect 398 1538 420 1910
rect 452 1538 474 1910
rect 398 1524 474 1538
rect 500 1910 576 1924
rect 500 1538 522 1910
rect 554 1538 576 1910
rect 500 1524 576 1538
rect 602 1910 678 1924
rect 602 1538 624 1910
rect 656 1538 678 1910
rect 602 1524 678 1538
rect 704 1910 780 1924
rect 704 1538 726 1910
rect 758 1538 780 1910
rect 704 1524 780 1538
rect 806 1910 882 1924
rect 806 1538 828 1910
rect 860 1538 882 1910
rect 806 1524 882 1538
rect 908 1910 984 1924
rect 908 1538 930 1910
rect 962 1538 984 1910
rect 908 1524 984 1538
rect 1010 1910 1086 1924
rect 1010 1538 1032 1910
rect 1064 1538 1086 1910
rect 1010 1524 1086 1538
rect 1112 1910 1188 1924
rect 1112 1538 1134 1910
rect 1166 1538 1188 1910
rect 1112 1524 1188 1538
rect 1214 1910 1290 1924
rect 1214 1538 1236 1910
rect 1268 1538 1290 1910
rect 1214 1524 1290 1538
rect 1316 1910 1392 1924
rect 1316 1538 1338 1910
rect 1370 1538 1392 1910
rect 1316 1524 1392 1538
rect 1418 1910 1494 1924
rect 1418 1538 1440 1910
rect 1472 1538 1494 1910
rect 1418 1524 1494 1538
rect 1520 1910 1596 1924
rect 1520 1538 1542 1910
rect 1574 1538 1596 1910
rect 1520 1524 1596 1538
rect 1622 1910 1698 1924
rect 1622 1538 1644 1910
rect 1676 1538 1698 1910
rect 1622 1524 1698 1538
rect 1724 1910 1800 1924
rect 1724 1538 1746 1910
rect 1778 1538 1800 1910
rect 1724 1524 1800 1538
rect 1826 1910 1902 1924
rect 1826 1538 1848 1910
rect 1880 1538 1902 1910
rect 1826 1524 1902 1538
rect 1928 1910 2004 1924
rect 1928 1538 1950 1910
rect 1982 1538 2004 1910
rect 1928 1524 2004 1538
rect 2030 1910 2106 1924
rect 2030 1538 2052 1910
rect 2084 1538 2106 1910
rect 2030 1524 2106 1538
rect 2132 1910 2208 1924
rect 2132 1538 2154 1910
rect 2186 1538 2208 1910
rect 2132 1524 2208 1538
rect 2234 1910 2310 1924
rect 2234 1538 2256 1910
rect 2288 1538 2310 1910
rect 2234 1524 2310 1538
rect 2336 1910 2412 1924
rect 2336 1538 2358 1910
rect 2390 1538 2412 1910
rect 2336 1524 2412 1538
rect 2438 1910 2514 1924
rect 2438 1538 2460 1910
rect 2492 1538 2514 1910
rect 2438 1524 2514 1538
rect 2540 1910 2616 1924
rect 2540 1538 2562 1910
rect 2594 1538 2616 1910
rect 2540 1524 2616 1538
rect 2642 1910 2710 1924
rect 2642 1538 2664 1910
rect 2696 1538 2710 1910
rect 2642 1524 2710 1538
rect 3078 1502 3146 1516
rect 202 1262 270 1276
rect 202 890 216 1262
rect 248 890 270 1262
rect 202 876 270 890
rect 296 1262 372 1276
rect 296 890 318 1262
rect 350 890 372 1262
rect 296 876 372 890
rect 398 1262 474 1276
rect 398 890 420 1262
rect 452 890 474 1262
rect 398 876 474 890
rect 500 1262 576 1276
rect 500 890 522 1262
rect 554 890 576 1262
rect 500 876 576 890
rect 602 1262 678 1276
rect 602 890 624 1262
rect 656 890 678 1262
rect 602 876 678 890
rect 704 1262 780 1276
rect 704 890 726 1262
rect 758 890 780 1262
rect 704 876 780 890
rect 806 1262 882 1276
rect 806 890 828 1262
rect 860 890 882 1262
rect 806 876 882 890
rect 908 1262 984 1276
rect 908 890 930 1262
rect 962 890 984 1262
rect 908 876 984 890
rect 1010 1262 1086 1276
rect 1010 890 1032 1262
rect 1064 890 1086 1262
rect 1010 876 1086 890
rect 1112 1262 1188 1276
rect 1112 890 1134 1262
rect 1166 890 1188 1262
rect 1112 876 1188 890
rect 1214 1262 1290 1276
rect 1214 890 1236 1262
rect 1268 890 1290 1262
rect 1214 876 1290 890
rect 1316 1262 1392 1276
rect 1316 890 1338 1262
rect 1370 890 1392 1262
rect 1316 876 1392 890
rect 1418 1262 1494 1276
rect 1418 890 1440 1262
rect 1472 890 1494 1262
rect 1418 876 1494 890
rect 1520 1262 1596 1276
rect 1520 890 1542 1262
rect 1574 890 1596 1262
rect 1520 876 1596 890
rect 1622 1262 1698 1276
rect 1622 890 1644 1262
rect 1676 890 1698 1262
rect 1622 876 1698 890
rect 1724 1262 1800 1276
rect 1724 890 1746 1262
rect 1778 890 1800 1262
rect 1724 876 1800 890
rect 1826 1262 1902 1276
rect 1826 890 1848 1262
rect 1880 890 1902 1262
rect 1826 876 1902 890
rect 1928 1262 2004 1276
rect 1928 890 1950 1262
rect 1982 890 2004 1262
rect 1928 876 2004 890
rect 2030 1262 2106 1276
rect 2030 890 2052 1262
rect 2084 890 2106 1262
rect 2030 876 2106 890
rect 2132 1262 2208 1276
rect 2132 890 2154 1262
rect 2186 890 2208 1262
rect 2132 876 2208 890
rect 2234 1262 2310 1276
rect 2234 890 2256 1262
rect 2288 890 2310 1262
rect 2234 876 2310 890
rect 2336 1262 2412 1276
rect 2336 890 2358 1262
rect 2390 890 2412 1262
rect 2336 876 2412 890
rect 2438 1262 2514 1276
rect 2438 890 2460 1262
rect 2492 890 2514 1262
rect 2438 876 2514 890
rect 2540 1262 2616 1276
rect 2540 890 2562 1262
rect 2594 890 2616 1262
rect 2540 876 2616 890
rect 2642 1262 2710 1276
rect 2642 890 2664 1262
rect 2696 890 2710 1262
rect 3078 930 3092 1502
rect 3124 930 3146 1502
rect 3078 916 3146 930
rect 3172 1502 3248 1516
rect 3172 930 3194 1502
rect 3226 930 3248 1502
rect 3172 916 3248 930
rect 3274 1502 3350 1516
rect 3274 930 3296 1502
rect 3328 930 3350 1502
rect 3274 916 3350 930
rect 3376 1502 3452 1516
rect 3376 930 3398 1502
rect 3430 930 3452 1502
rect 3376 916 3452 930
rect 3478 1502 3554 1516
rect 3478 930 3500 1502
rect 3532 930 3554 1502
rect 3478 916 3554 930
rect 3580 1502 3656 1516
rect 3580 930 3602 1502
rect 3634 930 3656 1502
rect 3580 916 3656 930
rect 3682 1502 3758 1516
rect 3682 930 3704 1502
rect 3736 930 3758 1502
rect 3682 916 3758 930
rect 3784 1502 3860 1516
rect 3784 930 3806 1502
rect 3838 930 3860 1502
rect 3784 916 3860 930
rect 3886 1502 3962 1516
rect 3886 930 3908 1502
rect 3940 930 3962 1502
rect 3886 916 3962 930
rect 3988 1502 4064 1516
rect 3988 930 4010 1502
rect 4042 930 4064 1502
rect 3988 916 4064 930
rect 4090 1502 4166 1516
rect 4090 930 4112 1502
rect 4144 930 4166 1502
rect 4090 916 4166 930
rect 4192 1502 4268 1516
rect 4192 930 4214 1502
rect 4246 930 4268 1502
rect 4192 916 4268 930
rect 4294 1502 4370 1516
rect 4294 930 4316 1502
rect 4348 930 4370 1502
rect 4294 916 4370 930
rect 4396 1502 4472 1516
rect 4396 930 4418 1502
rect 4450 930 4472 1502
rect 4396 916 4472 930
rect 4498 1502 4574 1516
rect 4498 930 4520 1502
rect 4552 930 4574 1502
rect 4498 916 4574 930
rect 4600 1502 4676 1516
rect 4600 930 4622 1502
rect 4654 930 4676 1502
rect 4600 916 4676 930
rect 4702 1502 4778 1516
rect 4702 930 4724 1502
rect 4756 930 4778 1502
rect 4702 916 4778 930
rect 4804 1502 4880 1516
rect 4804 930 4826 1502
rect 4858 930 4880 1502
rect 4804 916 4880 930
rect 4906 1502 4982 1516
rect 4906 930 4928 1502
rect 4960 930 4982 1502
rect 4906 916 4982 930
rect 5008 1502 5084 1516
rect 5008 930 5030 1502
rect 5062 930 5084 1502
rect 5008 916 5084 930
rect 5110 1502 5178 1516
rect 5110 930 5132 1502
rect 5164 930 5178 1502
rect 5110 916 5178 930
rect 2642 876 2710 890
rect 546 586 614 600
rect 546 214 560 586
rect 592 214 614 586
rect 546 200 614 214
rect 714 586 790 600
rect 714 288 736 586
rect 768 288 790 586
rect 714 200 790 288
rect 890 586 966 600
rect 890 214 912 586
rect 944 214 966 586
rect 890 200 966 214
rect 1066 586 1142 600
rect 1066 288 1088 586
rect 1120 288 1142 586
rect 1066 200 1142 288
rect 1242 586 1318 600
rect 1242 214 1264 586
rect 1296 214 1318 586
rect 1242 200 1318 214
rect 1418 586 1494 600
rect 1418 288 1440 586
rect 1472 288 1494 586
rect 1418 200 1494 288
rect 1594 586 1670 600
rect 1594 214 1616 586
rect 1648 214 1670 586
rect 1594 200 1670 214
rect 1770 586 1846 600
rect 1770 288 1792 586
rect 1824 288 1846 586
rect 1770 200 1846 288
rect 1946 586 2022 600
rect 1946 214 1968 586
rect 2000 214 2022 586
rect 1946 200 2022 214
rect 2122 586 2198 600
rect 2122 288 2144 586
rect 2176 288 2198 586
rect 2122 200 2198 288
rect 2298 586 2366 600
rect 2298 214 2320 586
rect 2352 214 2366 586
rect 2298 200 2366 214
rect 2562 586 2630 600
rect 2562 214 2576 586
rect 2608 214 2630 586
rect 2562 200 2630 214
rect 2730 586 2806 600
rect 2730 288 2752 586
rect 2784 288 2806 586
rect 2730 200 2806 288
rect 2906 586 2982 600
rect 2906 214 2928 586
rect 2960 214 2982 586
rect 2906 200 2982 214
rect 3082 586 3158 600
rect 3082 288 3104 586
rect 3136 288 3158 586
rect 3082 200 3158 288
rect 3258 586 3334 600
rect 3258 214 3280 586
rect 3312 214 3334 586
rect 3258 200 3334 214
rect 3434 586 3510 600
rect 3434 288 3456 586
rect 3488 288 3510 586
rect 3434 200 3510 288
rect 3610 586 3686 600
rect 3610 214 3632 586
rect 3664 214 3686 586
rect 3610 200 3686 214
rect 3786 586 3862 600
rect 3786 288 3808 586
rect 3840 288 3862 586
rect 3786 200 3862 288
rect 3962 586 4038 600
rect 3962 214 3984 586
rect 4016 214 4038 586
rect 3962 200 4038 214
rect 4138 586 4214 600
rect 4138 288 4160 586
rect 4192 288 4214 586
rect 4138 200 4214 288
rect 4314 586 4390 600
rect 4314 214 4336 586
rect 4368 214 4390 586
rect 4314 200 4390 214
rect 4490 586 4566 600
rect 4490 288 4512 586
rect 4544 288 4566 586
rect 4490 200 4566 288
rect 4666 586 4742 600
rect 4666 214 4688 586
rect 4720 214 4742 586
rect 4666 200 4742 214
rect 4842 586 4918 600
rect 4842 288 4864 586
rect 4896 288 4918 586
rect 4842 200 4918 288
rect 5018 586 5094 600
rect 5018 214 5040 586
rect 5072 214 5094 586
rect 5018 200 5094 214
rect 5194 586 5270 600
rect 5194 288 5216 586
rect 5248 288 5270 586
rect 5194 200 5270 288
rect 5370 586 5438 600
rect 5370 214 5392 586
rect 5424 214 5438 586
rect 5370 200 5438 214
<< ndiffc >>
rect 216 1538 248 1910
rect 318 1538 350 1910
rect 420 1538 452 1910
rect 522 1538 554 1910
rect 624 1538 656 1910
rect 726 1538 758 1910
rect 828 1538 860 1910
rect 930 1538 962 1910
rect 1032 1538 1064 1910
rect 1134 1538 1166 1910
rect 1236 1538 1268 1910
rect 1338 1538 1370 1910
rect 1440 1538 1472 1910
rect 1542 1538 1574 1910
rect 1644 1538 1676 1910
rect 1746 1538 1778 1910
rect 1848 1538 1880 1910
rect 1950 1538 1982 1910
rect 2052 1538 2084 1910
rect 2154 1538 2186 1910
rect 2256 1538 2288 1910
rect 2358 1538 2390 1910
rect 2460 1538 2492 1910
rect 2562 1538 2594 1910
rect 2664 1538 2696 1910
rect 216 890 248 1262
rect 318 890 350 1262
rect 420 890 452 1262
rect 522 890 554 1262
rect 624 890 656 1262
rect 726 890 758 1262
rect 828 890 860 1262
rect 930 890 962 1262
rect 1032 890 1064 1262
rect 1134 890 1166 1262
rect 1236 890 1268 1262
rect 1338 890 1370 1262
rect 1440 890 1472 1262
rect 1542 890 1574 1262
rect 1644 890 1676 1262
rect 1746 890 1778 1262
rect 1848 890 1880 1262
rect 1950 890 1982 1262
rect 2052 890 2084 1262
rect 2154 890 2186 1262
rect 2256 890 2288 1262
rect 2358 890 2390 1262
rect 2460 890 2492 1262
rect 2562 890 2594 1262
rect 2664 890 2696 1262
rect 3092 930 3124 1502
rect 3194 930 3226 1502
rect 3296 930 3328 1502
rect 3398 930 3430 1502
rect 3500 930 3532 1502
rect 3602 930 3634 1502
rect 3704 930 3736 1502
rect 3806 930 3838 1502
rect 3908 930 3940 1502
rect 4010 930 4042 1502
rect 4112 930 4144 1502
rect 4214 930 4246 1502
rect 4316 930 4348 1502
rect 4418 930 4450 1502
rect 4520 930 4552 1502
rect 4622 930 4654 1502
rect 4724 930 4756 1502
rect 4826 930 4858 1502
rect 4928 930 4960 1502
rect 5030 930 5062 1502
rect 5132 930 5164 1502
rect 560 214 592 586
rect 736 288 768 586
rect 912 214 944 586
rect 1088 288 1120 586
rect 1264 214 1296 586
rect 1440 288 1472 586
rect 1616 214 1648 586
rect 1792 288 1824 586
rect 1968 214 2000 586
rect 2144 288 2176 586
rect 2320 214 2352 586
rect 2576 214 2608 586
rect 2752 288 2784 586
rect 2928 214 2960 586
rect 3104 288 3136 586
rect 3280 214 3312 586
rect 3456 288 3488 586
rect 3632 214 3664 586
rect 3808 288 3840 586
rect 3984 214 4016 586
rect 4160 288 4192 586
rect 4336 214 4368 586
rect 4512 288 4544 586
rect 4688 214 4720 586
rect 4864 288 4896 586
rect 5040 214 5072 586
rect 5216 288 5248 586
rect 5392 214 5424 586
<< ptapdiff >>
rect 0 36 18 96
rect 5454 36 5472 96
<< ptapdiffcont >>
rect 18 36 5454 96
<< poly >>
rect 384 2126 470 2140
rect 384 2054 398 2126
rect 430 2054 470 2126
rect 384 2040 470 2054
rect 790 2126 876 2140
rect 790 2054 830 2126
rect 862 2054 876 2126
rect 790 2040 876 2054
rect 2036 2126 2122 2140
rect 2036 2054 2050 2126
rect 2082 2054 2122 2126
rect 2036 2040 2122 2054
rect 2442 2126 2528 2140
rect 2442 2054 2482 2126
rect 2514 2054 2528 2126
rect 2442 2040 2528 2054
rect 270 1924 296 1960
rect 372 1924 398 1960
rect 474 1924 500 1960
rect 576 1924 602 1960
rect 678 1924 704 1960
rect 780 1924 806 1960
rect 882 1924 908 1960
rect 984 1924 1010 1960
rect 1086 1924 1112 1960
rect 1188 1924 1214 1960
rect 1290 1924 1316 1960
rect 1392 1924 1418 1960
rect 1494 1924 1520 1960
rect 1596 1924 1622 1960
rect 1698 1924 1724 1960
rect 1800 1924 1826 1960
rect 1902 1924 1928 1960
rect 2004 1924 2030 1960
rect 2106 1924 2132 1960
rect 2208 1924 2234 1960
rect 2310 1924 2336 1960
rect 2412 1924 2438 1960
rect 2514 1924 2540 1960
rect 2616 1924 2642 1960
rect 3217 1846 3303 1860
rect 3217 1674 3231 1846
rect 3263 1674 3303 1846
rect 3217 1660 3303 1674
rect 3903 1846 3989 1860
rect 3903 1674 3943 1846
rect 3975 1674 3989 1846
rect 3903 1660 3989 1674
rect 4267 1846 4353 1860
rect 4267 1674 4281 1846
rect 4313 1674 4353 1846
rect 4267 1660 4353 1674
rect 4953 1846 5039 1860
rect 4953 1674 4993 1846
rect 5025 1674 5039 1846
rect 4953 1660 5039 1674
rect 114 1488 174 1502
rect 270 1488 296 1524
rect 372 1488 398 1524
rect 474 1488 500 1524
rect 576 1488 602 1524
rect 678 1488 704 1524
rect 780 1488 806 1524
rect 882 1488 908 1524
rect 984 1488 1010 1524
rect 1086 1488 1112 1524
rect 1188 1488 1214 1524
rect 1290 1488 1316 1524
rect 1392 1488 1418 1524
rect 114 1456 128 1488
rect 160 1456 1418 1488
rect 114 1442 174 1456
rect 18 1398 78 1412
rect 1494 1398 1520 1524
rect 1596 1398 1622 1524
rect 1698 1398 1724 1524
rect 1800 1398 1826 1524
rect 1902 1398 1928 1524
rect 2004 1398 2030 1524
rect 2106 1398 2132 1524
rect 2208 1398 2234 1524
rect 2310 1398 2336 1524
rect 2412 1398 2438 1524
rect 2514 1398 2540 1524
rect 2616 1398 2642 1524
rect 3146 1516 3172 1552
rect 3248 1516 3274 1552
rect 3350 1516 3376 1552
rect 3452 1516 3478 1552
rect 3554 1516 3580 1552
rect 3656 1516 3682 1552
rect 3758 1516 3784 1552
rect 3860 1516 3886 1552
rect 3962 1516 3988 1552
rect 4064 1516 4090 1552
rect 4166 1516 4192 1552
rect 4268 1516 4294 1552
rect 4370 1516 4396 1552
rect 4472 1516 4498 1552
rect 4574 1516 4600 1552
rect 4676 1516 4702 1552
rect 4778 1516 4804 1552
rect 4880 1516 4906 1552
rect 4982 1516 5008 1552
rect 5084 1516 5110 1552
rect 18 1366 32 1398
rect 64 1366 2642 1398
rect 18 1352 78 1366
rect 270 1276 296 1312
rect 372 1276 398 1312
rect 474 1276 500 1312
rect 576 1276 602 1312
rect 678 1276 704 1312
rect 780 1276 806 1312
rect 882 1276 908 1312
rect 984 1276 1010 1312
rect 1086 1276 1112 1312
rect 1188 1276 1214 1312
rect 1290 1276 1316 1312
rect 1392 1276 1418 1312
rect 1494 1276 1520 1312
rect 1596 1276 1622 1312
rect 1698 1276 1724 1312
rect 1800 1276 1826 1312
rect 1902 1276 1928 1312
rect 2004 1276 2030 1312
rect 2106 1276 2132 1312
rect 2208 1276 2234 1312
rect 2310 1276 2336 1312
rect 2412 1276 2438 1312
rect 2514 1276 2540 1312
rect 2616 1276 2642 1312
rect 2802 880 2862 894
rect 3146 880 3172 916
rect 3248 880 3274 916
rect 3350 880 3376 916
rect 3452 880 3478 916
rect 3554 880 3580 916
rect 3656 880 3682 916
rect 3758 880 3784 916
rect 3860 880 3886 916
rect 3962 880 3988 916
rect 4064 880 4090 916
rect 18 840 78 854
rect 270 840 296 876
rect 372 840 398 876
rect 474 840 500 876
rect 576 840 602 876
rect 678 840 704 876
rect 780 840 806 876
rect 882 840 908 876
rect 984 840 1010 876
rect 1086 840 1112 876
rect 1188 840 1214 876
rect 1290 840 1316 876
rect 1392 840 1418 876
rect 18 808 32 840
rect 64 808 1418 840
rect 18 794 78 808
rect 114 750 174 764
rect 1494 750 1520 876
rect 1596 750 1622 876
rect 1698 750 1724 876
rect 1800 750 1826 876
rect 1902 750 1928 876
rect 2004 750 2030 876
rect 2106 750 2132 876
rect 2208 750 2234 876
rect 2310 750 2336 876
rect 2412 750 2438 876
rect 2514 750 2540 876
rect 2616 750 2642 876
rect 2802 848 2816 880
rect 2848 848 4090 880
rect 2802 834 2862 848
rect 114 718 128 750
rect 160 718 2642 750
rect 3792 790 3852 804
rect 4166 790 4192 916
rect 4268 790 4294 916
rect 4370 790 4396 916
rect 4472 790 4498 916
rect 4574 790 4600 916
rect 4676 790 4702 916
rect 4778 790 4804 916
rect 4880 790 4906 916
rect 4982 790 5008 916
rect 5084 790 5110 916
rect 3792 758 3806 790
rect 3838 758 5110 790
rect 3792 744 3852 758
rect 114 704 174 718
rect 2426 668 2486 682
rect 614 636 2440 668
rect 2472 636 5370 668
rect 614 600 714 636
rect 790 600 890 636
rect 966 600 1066 636
rect 1142 600 1242 636
rect 1318 600 1418 636
rect 1494 600 1594 636
rect 1670 600 1770 636
rect 1846 600 1946 636
rect 2022 600 2122 636
rect 2198 600 2298 636
rect 2426 622 2486 636
rect 2630 600 2730 636
rect 2806 600 2906 636
rect 2982 600 3082 636
rect 3158 600 3258 636
rect 3334 600 3434 636
rect 3510 600 3610 636
rect 3686 600 3786 636
rect 3862 600 3962 636
rect 4038 600 4138 636
rect 4214 600 4314 636
rect 4390 600 4490 636
rect 4566 600 4666 636
rect 4742 600 4842 636
rect 4918 600 5018 636
rect 5094 600 5194 636
rect 5270 600 5370 636
rect 614 164 714 200
rect 790 164 890 200
rect 966 164 1066 200
rect 1142 164 1242 200
rect 1318 164 1418 200
rect 1494 164 1594 200
rect 1670 164 1770 200
rect 1846 164 1946 200
rect 2022 164 2122 200
rect 2198 164 2298 200
rect 2630 164 2730 200
rect 2806 164 2906 200
rect 2982 164 3082 200
rect 3158 164 3258 200
rect 3334 164 3434 200
rect 3510 164 3610 200
rect 3686 164 3786 200
rect 3862 164 3962 200
rect 4038 164 4138 200
rect 4214 164 4314 200
rect 4390 164 4490 200
rect 4566 164 4666 200
rect 4742 164 4842 200
rect 4918 164 5018 200
rect 5094 164 5194 200
rect 5270 164 5370 200
<< polycont >>
rect 398 2054 430 2126
rect 830 2054 862 2126
rect 2050 2054 2082 2126
rect 2482 2054 2514 2126
rect 3231 1674 3263 1846
rect 3943 1674 3975 1846
rect 4281 1674 4313 1846
rect 4993 1674 5025 1846
rect 128 1456 160 1488
rect 32 1366 64 1398
rect 32 808 64 840
rect 2816 848 2848 880
rect 128 718 160 750
rect 3806 758 3838 790
rect 2440 636 2472 668
<< ppolyres >>
rect 470 2040 790 2140
rect 2122 2040 2442 2140
rect 3303 1660 3903 1860
rect 4353 1660 4953 1860
<< metal1 >>
rect 0 2162 5472 2268
rect 0 2050 268 2162
rect 476 2126 2436 2162
rect 304 2110 398 2126
rect 430 2110 440 2126
rect 304 2070 310 2110
rect 350 2070 394 2110
rect 434 2070 440 2110
rect 304 2054 398 2070
rect 430 2054 440 2070
rect 476 2054 830 2126
rect 862 2054 2050 2126
rect 2082 2054 2436 2126
rect 2472 2110 2482 2126
rect 2514 2110 2608 2126
rect 2472 2070 2478 2110
rect 2518 2070 2562 2110
rect 2602 2070 2608 2110
rect 2472 2054 2482 2070
rect 2514 2054 2608 2070
rect 476 2050 2436 2054
rect 2644 2050 5472 2162
rect 0 2016 170 2050
rect 2742 2016 5472 2050
rect 818 2006 870 2012
rect 2042 2006 2094 2012
rect 206 1996 2706 2006
rect 206 1956 824 1996
rect 864 1956 2048 1996
rect 2088 1956 2706 1996
rect 206 1946 2706 1956
rect 206 1910 258 1946
rect 410 1910 462 1946
rect 614 1910 666 1946
rect 818 1910 870 1946
rect 1022 1910 1074 1946
rect 1226 1910 1278 1946
rect 1430 1910 1482 1946
rect 1634 1910 1686 1946
rect 1838 1910 1890 1946
rect 2042 1910 2094 1946
rect 2246 1910 2298 1946
rect 2450 1910 2502 1946
rect 2654 1910 2706 1946
rect 206 1538 216 1910
rect 248 1538 258 1910
rect 308 1538 318 1910
rect 350 1538 360 1910
rect 410 1538 420 1910
rect 452 1538 462 1910
rect 512 1538 522 1910
rect 554 1538 564 1910
rect 614 1538 624 1910
rect 656 1538 666 1910
rect 716 1538 726 1910
rect 758 1538 768 1910
rect 818 1538 828 1910
rect 860 1538 870 1910
rect 920 1538 930 1910
rect 962 1538 972 1910
rect 1022 1538 1032 1910
rect 1064 1538 1074 1910
rect 1124 1538 1134 1910
rect 1166 1538 1176 1910
rect 1226 1538 1236 1910
rect 1268 1538 1278 1910
rect 1328 1538 1338 1910
rect 1370 1538 1380 1910
rect 1430 1538 1440 1910
rect 1472 1538 1482 1910
rect 1532 1538 1542 1910
rect 1574 1538 1584 1910
rect 1634 1538 1644 1910
rect 1676 1538 1686 1910
rect 1736 1538 1746 1910
rect 1778 1538 1788 1910
rect 1838 1538 1848 1910
rect 1880 1538 1890 1910
rect 1940 1538 1950 1910
rect 1982 1538 1992 1910
rect 2042 1538 2052 1910
rect 2084 1538 2094 1910
rect 2144 1538 2154 1910
rect 2186 1538 2196 1910
rect 2246 1538 2256 1910
rect 2288 1538 2298 1910
rect 2348 1538 2358 1910
rect 2390 1538 2400 1910
rect 2450 1538 2460 1910
rect 2492 1538 2502 1910
rect 2552 1538 2562 1910
rect 2594 1538 2604 1910
rect 2654 1538 2664 1910
rect 2696 1538 2706 1910
rect 3101 1846 3273 2016
rect 4983 1846 5155 2016
rect 3101 1674 3231 1846
rect 3263 1674 3273 1846
rect 3933 1674 3943 1846
rect 3975 1674 4105 1846
rect 3933 1638 4105 1674
rect 4151 1674 4281 1846
rect 4313 1674 4323 1846
rect 4983 1674 4993 1846
rect 5025 1674 5155 1846
rect 4151 1638 4323 1674
rect 3184 1608 4106 1638
rect 3184 1568 4060 1608
rect 4100 1568 4106 1608
rect 3184 1538 4106 1568
rect 4150 1608 5072 1638
rect 4150 1568 4156 1608
rect 4196 1568 5072 1608
rect 4150 1538 5072 1568
rect 118 1492 170 1508
rect 308 1502 360 1538
rect 512 1502 564 1538
rect 716 1502 768 1538
rect 920 1502 972 1538
rect 1124 1502 1176 1538
rect 1328 1502 1380 1538
rect 1532 1502 1584 1538
rect 1736 1502 1788 1538
rect 1940 1502 1992 1538
rect 2144 1502 2196 1538
rect 2348 1502 2400 1538
rect 2552 1502 2604 1538
rect 3184 1502 3236 1538
rect 3388 1502 3440 1538
rect 3592 1502 3644 1538
rect 3796 1502 3848 1538
rect 4000 1502 4052 1538
rect 4204 1502 4256 1538
rect 4408 1502 4460 1538
rect 4612 1502 4664 1538
rect 4816 1502 4868 1538
rect 5020 1502 5072 1538
rect 118 1452 124 1492
rect 164 1452 170 1492
rect 118 1436 170 1452
rect 304 1482 1380 1502
rect 304 1442 310 1482
rect 350 1442 394 1482
rect 434 1442 1334 1482
rect 1374 1442 1380 1482
rect 304 1422 1380 1442
rect 1430 1482 2858 1502
rect 1430 1442 2478 1482
rect 2518 1442 2562 1482
rect 2602 1442 2812 1482
rect 2852 1442 2858 1482
rect 1430 1422 2858 1442
rect 22 1402 74 1418
rect 22 1362 28 1402
rect 68 1362 74 1402
rect 1430 1378 1482 1422
rect 22 1346 74 1362
rect 308 1298 1482 1378
rect 1532 1358 2954 1378
rect 1532 1318 1538 1358
rect 1578 1318 2908 1358
rect 2948 1318 2954 1358
rect 1532 1298 2954 1318
rect 308 1262 360 1298
rect 512 1262 564 1298
rect 716 1262 768 1298
rect 920 1262 972 1298
rect 1124 1262 1176 1298
rect 1328 1262 1380 1298
rect 1532 1262 1584 1298
rect 1736 1262 1788 1298
rect 1940 1262 1992 1298
rect 2144 1262 2196 1298
rect 2348 1262 2400 1298
rect 2552 1262 2604 1298
rect 206 890 216 1262
rect 248 890 258 1262
rect 308 890 318 1262
rect 350 890 360 1262
rect 410 890 420 1262
rect 452 890 462 1262
rect 512 890 522 1262
rect 554 890 564 1262
rect 614 890 624 1262
rect 656 890 666 1262
rect 716 890 726 1262
rect 758 890 768 1262
rect 818 890 828 1262
rect 860 890 870 1262
rect 920 890 930 1262
rect 962 890 972 1262
rect 1022 890 1032 1262
rect 1064 890 1074 1262
rect 1124 890 1134 1262
rect 1166 890 1176 1262
rect 1226 890 1236 1262
rect 1268 890 1278 1262
rect 1328 890 1338 1262
rect 1370 890 1380 1262
rect 1430 890 1440 1262
rect 1472 890 1482 1262
rect 1532 890 1542 1262
rect 1574 890 1584 1262
rect 1634 890 1644 1262
rect 1676 890 1686 1262
rect 1736 890 1746 1262
rect 1778 890 1788 1262
rect 1838 890 1848 1262
rect 1880 890 1890 1262
rect 1940 890 1950 1262
rect 1982 890 1992 1262
rect 2042 890 2052 1262
rect 2084 890 2094 1262
rect 2144 890 2154 1262
rect 2186 890 2196 1262
rect 2246 890 2256 1262
rect 2288 890 2298 1262
rect 2348 890 2358 1262
rect 2390 890 2400 1262
rect 2450 890 2460 1262
rect 2492 890 2502 1262
rect 2552 890 2562 1262
rect 2594 890 2604 1262
rect 2654 890 2664 1262
rect 2696 890 2706 1262
rect 3082 930 3092 1502
rect 3124 930 3134 1502
rect 3184 930 3194 1502
rect 3226 930 3236 1502
rect 3286 930 3296 1502
rect 3328 930 3338 1502
rect 3388 930 3398 1502
rect 3430 930 3440 1502
rect 3490 930 3500 1502
rect 3532 930 3542 1502
rect 3592 930 3602 1502
rect 3634 930 3644 1502
rect 3694 930 3704 1502
rect 3736 930 3746 1502
rect 3796 930 3806 1502
rect 3838 930 3848 1502
rect 3898 930 3908 1502
rect 3940 930 3950 1502
rect 4000 930 4010 1502
rect 4042 930 4052 1502
rect 4102 930 4112 1502
rect 4144 930 4154 1502
rect 4204 930 4214 1502
rect 4246 930 4256 1502
rect 4306 930 4316 1502
rect 4348 930 4358 1502
rect 4408 930 4418 1502
rect 4450 930 4460 1502
rect 4510 930 4520 1502
rect 4552 930 4562 1502
rect 4612 930 4622 1502
rect 4654 930 4664 1502
rect 4714 930 4724 1502
rect 4756 930 4766 1502
rect 4816 930 4826 1502
rect 4858 930 4868 1502
rect 4918 930 4928 1502
rect 4960 930 4970 1502
rect 5020 930 5030 1502
rect 5062 930 5072 1502
rect 5122 930 5132 1502
rect 5164 930 5174 1502
rect 22 844 74 860
rect 22 804 28 844
rect 68 804 74 844
rect 22 788 74 804
rect 206 804 258 890
rect 410 804 462 890
rect 614 804 666 890
rect 818 804 870 890
rect 1022 804 1074 890
rect 1226 804 1278 890
rect 1430 804 1482 890
rect 1634 804 1686 890
rect 1838 804 1890 890
rect 2042 804 2094 890
rect 2246 804 2298 890
rect 2450 804 2502 890
rect 2654 804 2706 890
rect 2806 884 2858 900
rect 2806 844 2812 884
rect 2852 844 2858 884
rect 2806 828 2858 844
rect 206 784 2706 804
rect 118 754 170 770
rect 118 714 124 754
rect 164 714 170 754
rect 206 744 824 784
rect 864 744 2048 784
rect 2088 744 2706 784
rect 206 724 2706 744
rect 118 698 170 714
rect 726 586 778 724
rect 1078 586 1130 724
rect 1430 586 1482 724
rect 1782 586 1834 724
rect 2134 586 2186 724
rect 3082 702 3134 930
rect 3286 702 3338 930
rect 3490 702 3542 930
rect 3694 702 3746 930
rect 3796 794 3848 810
rect 3796 754 3802 794
rect 3842 754 3848 794
rect 3796 738 3848 754
rect 3898 702 3950 930
rect 4102 702 4154 930
rect 4306 702 4358 930
rect 4510 702 4562 930
rect 4714 702 4766 930
rect 4918 702 4970 930
rect 5122 702 5174 930
rect 2430 672 2482 688
rect 2430 632 2436 672
rect 2476 632 2482 672
rect 2430 616 2482 632
rect 2742 622 5258 702
rect 2742 586 2794 622
rect 3094 586 3146 622
rect 3446 586 3498 622
rect 3798 586 3850 622
rect 4150 586 4202 622
rect 4502 586 4554 622
rect 4854 586 4906 622
rect 5206 586 5258 622
rect 550 252 560 586
rect 0 214 560 252
rect 592 252 602 586
rect 726 288 736 586
rect 768 288 778 586
rect 902 252 912 586
rect 592 214 912 252
rect 944 252 954 586
rect 1078 288 1088 586
rect 1120 288 1130 586
rect 1254 252 1264 586
rect 944 214 1264 252
rect 1296 252 1306 586
rect 1430 288 1440 586
rect 1472 288 1482 586
rect 1606 252 1616 586
rect 1296 214 1616 252
rect 1648 252 1658 586
rect 1782 288 1792 586
rect 1824 288 1834 586
rect 1958 252 1968 586
rect 1648 214 1968 252
rect 2000 252 2010 586
rect 2134 288 2144 586
rect 2176 288 2186 586
rect 2310 252 2320 586
rect 2000 214 2320 252
rect 2352 252 2362 586
rect 2566 252 2576 586
rect 2352 214 2576 252
rect 2608 252 2618 586
rect 2742 288 2752 586
rect 2784 288 2794 586
rect 2918 252 2928 586
rect 2608 214 2928 252
rect 2960 252 2970 586
rect 3094 288 3104 586
rect 3136 288 3146 586
rect 3270 252 3280 586
rect 2960 214 3280 252
rect 3312 252 3322 586
rect 3446 288 3456 586
rect 3488 288 3498 586
rect 3622 252 3632 586
rect 3312 214 3632 252
rect 3664 252 3674 586
rect 3798 288 3808 586
rect 3840 288 3850 586
rect 3974 252 3984 586
rect 3664 214 3984 252
rect 4016 252 4026 586
rect 4150 288 4160 586
rect 4192 288 4202 586
rect 4326 252 4336 586
rect 4016 214 4336 252
rect 4368 252 4378 586
rect 4502 288 4512 586
rect 4544 288 4554 586
rect 4678 252 4688 586
rect 4368 214 4688 252
rect 4720 252 4730 586
rect 4854 288 4864 586
rect 4896 288 4906 586
rect 5030 252 5040 586
rect 4720 214 5040 252
rect 5072 252 5082 586
rect 5206 288 5216 586
rect 5248 288 5258 586
rect 5382 252 5392 586
rect 5072 214 5392 252
rect 5424 252 5434 586
rect 5424 214 5472 252
rect 0 96 5472 214
rect 0 36 18 96
rect 5454 36 5472 96
rect 0 0 5472 36
<< via1 >>
rect 310 2070 350 2110
rect 394 2070 398 2110
rect 398 2070 430 2110
rect 430 2070 434 2110
rect 2478 2070 2482 2110
rect 2482 2070 2514 2110
rect 2514 2070 2518 2110
rect 2562 2070 2602 2110
rect 824 1956 864 1996
rect 2048 1956 2088 1996
rect 4060 1568 4100 1608
rect 4156 1568 4196 1608
rect 124 1488 164 1492
rect 124 1456 128 1488
rect 128 1456 160 1488
rect 160 1456 164 1488
rect 124 1452 164 1456
rect 310 1442 350 1482
rect 394 1442 434 1482
rect 1334 1442 1374 1482
rect 2478 1442 2518 1482
rect 2562 1442 2602 1482
rect 2812 1442 2852 1482
rect 28 1398 68 1402
rect 28 1366 32 1398
rect 32 1366 64 1398
rect 64 1366 68 1398
rect 28 1362 68 1366
rect 1538 1318 1578 1358
rect 2908 1318 2948 1358
rect 28 840 68 844
rect 28 808 32 840
rect 32 808 64 840
rect 64 808 68 840
rect 28 804 68 808
rect 2812 880 2852 884
rect 2812 848 2816 880
rect 2816 848 2848 880
rect 2848 848 2852 880
rect 2812 844 2852 848
rect 124 750 164 754
rect 124 718 128 750
rect 128 718 160 750
rect 160 718 164 750
rect 124 714 164 718
rect 824 744 864 784
rect 2048 744 2088 784
rect 3802 790 3842 794
rect 3802 758 3806 790
rect 3806 758 3838 790
rect 3838 758 3842 790
rect 3802 754 3842 758
rect 2436 668 2476 672
rect 2436 636 2440 668
rect 2440 636 2472 668
rect 2472 636 2476 668
rect 2436 632 2476 636
<< metal2 >>
rect 310 2110 434 2120
rect 350 2070 394 2110
rect 28 1402 68 1980
rect 28 844 68 1362
rect 28 704 68 804
rect 124 1492 164 1980
rect 124 754 164 1452
rect 310 1482 434 2070
rect 2478 2110 2602 2120
rect 2518 2070 2562 2110
rect 350 1442 394 1482
rect 310 1432 434 1442
rect 824 1996 864 2006
rect 824 784 864 1956
rect 2048 1996 2088 2006
rect 1334 1482 1598 1502
rect 1374 1442 1598 1482
rect 1334 1422 1598 1442
rect 1518 1358 1598 1422
rect 1518 1318 1538 1358
rect 1578 1318 1598 1358
rect 1518 1308 1598 1318
rect 824 734 864 744
rect 2048 784 2088 1956
rect 2478 1482 2602 2070
rect 4060 1608 4100 1980
rect 2518 1442 2562 1482
rect 2478 1432 2602 1442
rect 2812 1482 2852 1492
rect 2048 734 2088 744
rect 2436 1154 2476 1164
rect 124 704 164 714
rect 2436 672 2476 1114
rect 2812 884 2852 1442
rect 2812 834 2852 844
rect 2908 1358 2948 1368
rect 2908 794 2948 1318
rect 4060 916 4100 1568
rect 4156 1608 4196 1980
rect 4156 916 4196 1568
rect 3802 794 3842 804
rect 2908 754 3802 794
rect 3802 744 3842 754
rect 2436 622 2476 632
<< via2 >>
rect 2436 1114 2476 1154
<< metal3 >>
rect 0 1154 5472 1176
rect 0 1114 2436 1154
rect 2476 1114 5472 1154
rect 0 1092 5472 1114
<< labels >>
flabel metal2 28 704 68 1980 0 FreeSans 160 0 0 0 AP
port 1 nsew signal input
flabel metal2 124 704 164 1980 0 FreeSans 160 0 0 0 AN
port 2 nsew signal input
flabel metal2 4060 916 4100 1980 0 FreeSans 160 0 0 0 YP
port 3 nsew signal output
flabel metal2 4156 916 4196 1980 0 FreeSans 160 0 0 0 YN
port 4 nsew signal output
flabel metal1 0 2016 170 2268 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 0 5472 252 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal3 0 1092 5472 1176 0 FreeSans 160 0 0 0 VBIAS
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5472 2268
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
