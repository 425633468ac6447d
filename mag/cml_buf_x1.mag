magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797752746
<< checkpaint >>
rect -2000 -2000 7280 4268
<< nmos >>
rect 270 1324 296 1724
rect 372 1324 398 1724
rect 474 1324 500 1724
rect 576 1324 602 1724
rect 678 1324 704 1724
rect 780 1324 806 1724
rect 882 1324 908 1724
rect 984 1324 1010 1724
rect 1086 1324 1112 1724
rect 1188 1324 1214 1724
rect 1290 1324 1316 1724
rect 1392 1324 1418 1724
rect 1494 1324 1520 1724
rect 1596 1324 1622 1724
rect 1698 1324 1724 1724
rect 1800 1324 1826 1724
rect 1902 1324 1928 1724
rect 2004 1324 2030 1724
rect 2106 1324 2132 1724
rect 2208 1324 2234 1724
rect 2310 1324 2336 1724
rect 2412 1324 2438 1724
rect 2514 1324 2540 1724
rect 2616 1324 2642 1724
rect 270 676 296 1076
rect 372 676 398 1076
rect 474 676 500 1076
rect 576 676 602 1076
rect 678 676 704 1076
rect 780 676 806 1076
rect 882 676 908 1076
rect 984 676 1010 1076
rect 1086 676 1112 1076
rect 1188 676 1214 1076
rect 1290 676 1316 1076
rect 1392 676 1418 1076
rect 1494 676 1520 1076
rect 1596 676 1622 1076
rect 1698 676 1724 1076
rect 1800 676 1826 1076
rect 1902 676 1928 1076
rect 2004 676 2030 1076
rect 2106 676 2132 1076
rect 2208 676 2234 1076
rect 2310 676 2336 1076
rect 2412 676 2438 1076
rect 2514 676 2540 1076
rect 2616 676 2642 1076
rect 3146 716 3172 1316
rect 3248 716 3274 1316
rect 3350 716 3376 1316
rect 3452 716 3478 1316
rect 3554 716 3580 1316
rect 3656 716 3682 1316
rect 3758 716 3784 1316
rect 3860 716 3886 1316
rect 3962 716 3988 1316
rect 4064 716 4090 1316
rect 4166 716 4192 1316
rect 4268 716 4294 1316
rect 4370 716 4396 1316
rect 4472 716 4498 1316
rect 4574 716 4600 1316
rect 4676 716 4702 1316
rect 4778 716 4804 1316
rect 4880 716 4906 1316
rect 4982 716 5008 1316
rect 5084 716 5110 1316
rect 854 200 906 400
rect 982 200 1034 400
rect 1110 200 1162 400
rect 1238 200 1290 400
rect 1366 200 1418 400
rect 1494 200 1546 400
rect 1622 200 1674 400
rect 1750 200 1802 400
rect 1878 200 1930 400
rect 2006 200 2058 400
rect 3142 200 3194 400
rect 3270 200 3322 400
rect 3398 200 3450 400
rect 3526 200 3578 400
rect 3654 200 3706 400
rect 3782 200 3834 400
rect 3910 200 3962 400
rect 4038 200 4090 400
rect 4166 200 4218 400
rect 4294 200 4346 400
rect 4422 200 4474 400
rect 4550 200 4602 400
rect 4678 200 4730 400
rect 4806 200 4858 400
rect 4934 200 4986 400
rect 5062 200 5114 400
<< ndiff >>
rect 202 1710 270 1724
rect 202 1338 216 1710
rect 248 1338 270 1710
rect 202 1324 270 1338
rect 296 1710 372 1724
rect 296 1338 318 1710
rect 350 1338 372 1710
rect 296 1324 372 1338
rect 398 1710 474 1724
rect 398 1338 420 1710
rect 452 1338 474 1710
rect 398 1324 474 1338
rect 500 1710 576 1724
rect 500 1338 522 1710
rect 554 1338 576 1710
rect 500 1324 576 1338
rect 602 1710 678 1724
rect 602 1338 624 1710
rect 656 1338 678 1710
rect 602 1324 678 1338
rect 704 1710 780 1724
rect 704 1338 726 1710
rect 758 1338 780 1710
rect 704 1324 780 1338
rect 806 1710 882 1724
rect 806 1338 828 1710
rect 860 1338 882 1710
rect 806 1324 882 1338
rect 908 1710 984 1724
rect 908 1338 930 1710
rect 962 1338 984 1710
rect 908 1324 984 1338
rect 1010 1710 1086 1724
rect 1010 1338 1032 1710
rect 1064 1338 1086 1710
rect 1010 1324 1086 1338
rect 1112 1710 1188 1724
rect 1112 1338 1134 1710
rect 1166 1338 1188 1710
rect 1112 1324 1188 1338
rect 1214 1710 1290 1724
rect 1214 1338 1236 1710
rect 1268 1338 1290 1710
rect 1214 1324 1290 1338
rect 1316 1710 1392 1724
rect 1316 1338 1338 1710
rect 1370 1338 1392 1710
rect 1316 1324 1392 1338
rect 1418 1710 1494 1724
rect 1418 1338 1440 1710
rect 1472 1338 1494 1710
rect 1418 1324 1494 1338
rect 1520 1710 1596 1724
rect 1520 1338 1542 1710
rect 1574 1338 1596 1710
rect 1520 1324 1596 1338
rect 1622 1710 1698 1724
rect 1622 1338 1644 1710
rect 1676 1338 1698 1710
rect 1622 1324 1698 1338
rect 1724 1710 1800 1724
rect 1724 1338 1746 1710
rect 1778 1338 1800 1710
rect 1724 1324 1800 1338
rect 1826 1710 1902 1724
rect 1826 1338 1848 1710
rect 1880 1338 1902 1710
rect 1826 1324 1902 1338
rect 1928 1710 2004 1724
rect 1928 1338 1950 1710
rect 1982 1338 2004 1710
rect 1928 1324 2004 1338
rect 2030 1710 2106 1724
rect 2030 1338 2052 1710
rect 2084 1338 2106 1710
rect 2030 1324 2106 1338
rect 2132 1710 2208 1724
rect 2132 1338 2154 1710
rect 2186 1338 2208 1710
rect 2132 1324 2208 1338
rect 2234 1710 2310 1724
rect 2234 1338 2256 1710
rect 2288 1338 2310 1710
rect 2234 1324 2310 1338
rect 2336 1710 2412 1724
rect 2336 1338 2358 1710
rect 2390 1338 2412 1710
rect 2336 1324 2412 1338
rect 2438 1710 2514 1724
rect 2438 1338 2460 1710
rect 2492 1338 2514 1710
rect 2438 1324 2514 1338
rect 2540 1710 2616 1724
rect 2540 1338 2562 1710
rect 2594 1338 2616 1710
rect 2540 1324 2616 1338
rect 2642 1710 2710 1724
rect 2642 1338 2664 1710
rect 2696 1338 2710 1710
rect 2642 1324 2710 1338
rect 3078 1302 3146 1316
rect 202 1062 270 1076
rect 202 690 216 1062
rect 248 690 270 1062
rect 202 676 270 690
rect 296 1062 372 1076
rect 296 690 318 1062
rect 350 690 372 1062
rect 296 676 372 690
rect 398 1062 474 1076
rect 398 690 420 1062
rect 452 690 474 1062
rect 398 676 474 690
rect 500 1062 576 1076
rect 500 690 522 1062
rect 554 690 576 1062
rect 500 676 576 690
rect 602 1062 678 1076
rect 602 690 624 1062
rect 656 690 678 1062
rect 602 676 678 690
rect 704 1062 780 1076
rect 704 690 726 1062
rect 758 690 780 1062
rect 704 676 780 690
rect 806 1062 882 1076
rect 806 690 828 1062
rect 860 690 882 1062
rect 806 676 882 690
rect 908 1062 984 1076
rect 908 690 930 1062
rect 962 690 984 1062
rect 908 676 984 690
rect 1010 1062 1086 1076
rect 1010 690 1032 1062
rect 1064 690 1086 1062
rect 1010 676 1086 690
rect 1112 1062 1188 1076
rect 1112 690 1134 1062
rect 1166 690 1188 1062
rect 1112 676 1188 690
rect 1214 1062 1290 1076
rect 1214 690 1236 1062
rect 1268 690 1290 1062
rect 1214 676 1290 690
rect 1316 1062 1392 1076
rect 1316 690 1338 1062
rect 1370 690 1392 1062
rect 1316 676 1392 690
rect 1418 1062 1494 1076
rect 1418 690 1440 1062
rect 1472 690 1494 1062
rect 1418 676 1494 690
rect 1520 1062 1596 1076
rect 1520 690 1542 1062
rect 1574 690 1596 1062
rect 1520 676 1596 690
rect 1622 1062 1698 1076
rect 1622 690 1644 1062
rect 1676 690 1698 1062
rect 1622 676 1698 690
rect 1724 1062 1800 1076
rect 1724 690 1746 1062
rect 1778 690 1800 1062
rect 1724 676 1800 690
rect 1826 1062 1902 1076
rect 1826 690 1848 1062
rect 1880 690 1902 1062
rect 1826 676 1902 690
rect 1928 1062 2004 1076
rect 1928 690 1950 1062
rect 1982 690 2004 1062
rect 1928 676 2004 690
rect 2030 1062 2106 1076
rect 2030 690 2052 1062
rect 2084 690 2106 1062
rect 2030 676 2106 690
rect 2132 1062 2208 1076
rect 2132 690 2154 1062
rect 2186 690 2208 1062
rect 2132 676 2208 690
rect 2234 1062 2310 1076
rect 2234 690 2256 1062
rect 2288 690 2310 1062
rect 2234 676 2310 690
rect 2336 1062 2412 1076
rect 2336 690 2358 1062
rect 2390 690 2412 1062
rect 2336 676 2412 690
rect 2438 1062 2514 1076
rect 2438 690 2460 1062
rect 2492 690 2514 1062
rect 2438 676 2514 690
rect 2540 1062 2616 1076
rect 2540 690 2562 1062
rect 2594 690 2616 1062
rect 2540 676 2616 690
rect 2642 1062 2710 1076
rect 2642 690 2664 1062
rect 2696 690 2710 1062
rect 3078 730 3092 1302
rect 3124 730 3146 1302
rect 3078 716 3146 730
rect 3172 1302 3248 1316
rect 3172 730 3194 1302
rect 3226 730 3248 1302
rect 3172 716 3248 730
rect 3274 1302 3350 1316
rect 3274 730 3296 1302
rect 3328 730 3350 1302
rect 3274 716 3350 730
rect 3376 1302 3452 1316
rect 3376 730 3398 1302
rect 3430 730 3452 1302
rect 3376 716 3452 730
rect 3478 1302 3554 1316
rect 3478 730 3500 1302
rect 3532 730 3554 1302
rect 3478 716 3554 730
rect 3580 1302 3656 1316
rect 3580 730 3602 1302
rect 3634 730 3656 1302
rect 3580 716 3656 730
rect 3682 1302 3758 1316
rect 3682 730 3704 1302
rect 3736 730 3758 1302
rect 3682 716 3758 730
rect 3784 1302 3860 1316
rect 3784 730 3806 1302
rect 3838 730 3860 1302
rect 3784 716 3860 730
rect 3886 1302 3962 1316
rect 3886 730 3908 1302
rect 3940 730 3962 1302
rect 3886 716 3962 730
rect 3988 1302 4064 1316
rect 3988 730 4010 1302
rect 4042 730 4064 1302
rect 3988 716 4064 730
rect 4090 1302 4166 1316
rect 4090 730 4112 1302
rect 4144 730 4166 1302
rect 4090 716 4166 730
rect 4192 1302 4268 1316
rect 4192 730 4214 1302
rect 4246 730 4268 1302
rect 4192 716 4268 730
rect 4294 1302 4370 1316
rect 4294 730 4316 1302
rect 4348 730 4370 1302
rect 4294 716 4370 730
rect 4396 1302 4472 1316
rect 4396 730 4418 1302
rect 4450 730 4472 1302
rect 4396 716 4472 730
rect 4498 1302 4574 1316
rect 4498 730 4520 1302
rect 4552 730 4574 1302
rect 4498 716 4574 730
rect 4600 1302 4676 1316
rect 4600 730 4622 1302
rect 4654 730 4676 1302
rect 4600 716 4676 730
rect 4702 1302 4778 1316
rect 4702 730 4724 1302
rect 4756 730 4778 1302
rect 4702 716 4778 730
rect 4804 1302 4880 1316
rect 4804 730 4826 1302
rect 4858 730 4880 1302
rect 4804 716 4880 730
rect 4906 1302 4982 1316
rect 4906 730 4928 1302
rect 4960 730 4982 1302
rect 4906 716 4982 730
rect 5008 1302 5084 1316
rect 5008 730 5030 1302
rect 5062 730 5084 1302
rect 5008 716 5084 730
rect 5110 1302 5178 1316
rect 5110 730 5132 1302
rect 5164 730 5178 1302
rect 5110 716 5178 730
rect 2642 676 2710 690
rect 786 386 854 400
rect 786 214 800 386
rect 832 214 854 386
rect 786 200 854 214
rect 906 386 982 400
rect 906 288 928 386
rect 960 288 982 386
rect 906 200 982 288
rect 1034 386 1110 400
rect 1034 214 1056 386
rect 1088 214 1110 386
rect 1034 200 1110 214
rect 1162 386 1238 400
rect 1162 288 1184 386
rect 1216 288 1238 386
rect 1162 200 1238 288
rect 1290 386 1366 400
rect 1290 214 1312 386
rect 1344 214 1366 386
rect 1290 200 1366 214
rect 1418 386 1494 400
rect 1418 288 1440 386
rect 1472 288 1494 386
rect 1418 200 1494 288
rect 1546 386 1622 400
rect 1546 214 1568 386
rect 1600 214 1622 386
rect 1546 200 1622 214
rect 1674 386 1750 400
rect 1674 288 1696 386
rect 1728 288 1750 386
rect 1674 200 1750 288
rect 1802 386 1878 400
rect 1802 214 1824 386
rect 1856 214 1878 386
rect 1802 200 1878 214
rect 1930 386 2006 400
rect 1930 288 1952 386
rect 1984 288 2006 386
rect 1930 200 2006 288
rect 2058 386 2126 400
rect 2058 214 2080 386
rect 2112 214 2126 386
rect 2058 200 2126 214
rect 3074 386 3142 400
rect 3074 214 3088 386
rect 3120 214 3142 386
rect 3074 200 3142 214
rect 3194 386 3270 400
rect 3194 288 3216 386
rect 3248 288 3270 386
rect 3194 200 3270 288
rect 3322 386 3398 400
rect 3322 214 3344 386
rect 3376 214 3398 386
rect 3322 200 3398 214
rect 3450 386 3526 400
rect 3450 288 3472 386
rect 3504 288 3526 386
rect 3450 200 3526 288
rect 3578 386 3654 400
rect 3578 214 3600 386
rect 3632 214 3654 386
rect 3578 200 3654 214
rect 3706 386 3782 400
rect 3706 288 3728 386
rect 3760 288 3782 386
rect 3706 200 3782 288
rect 3834 386 3910 400
rect 3834 214 3856 386
rect 3888 214 3910 386
rect 3834 200 3910 214
rect 3962 386 4038 400
rect 3962 288 3984 386
rect 4016 288 4038 386
rect 3962 200 4038 288
rect 4090 386 4166 400
rect 4090 214 4112 386
rect 4144 214 4166 386
rect 4090 200 4166 214
rect 4218 386 4294 400
rect 4218 288 4240 386
rect 4272 288 4294 386
rect 4218 200 4294 288
rect 4346 386 4422 400
rect 4346 214 4368 386
rect 4400 214 4422 386
rect 4346 200 4422 214
rect 4474 386 4550 400
rect 4474 288 4496 386
rect 4528 288 4550 386
rect 4474 200 4550 288
rect 4602 386 4678 400
rect 4602 214 4624 386
rect 4656 214 4678 386
rect 4602 200 4678 214
rect 4730 386 4806 400
rect 4730 288 4752 386
rect 4784 288 4806 386
rect 4730 200 4806 288
rect 4858 386 4934 400
rect 4858 214 4880 386
rect 4912 214 4934 386
rect 4858 200 4934 214
rect 4986 386 5062 400
rect 4986 288 5008 386
rect 5040 288 5062 386
rect 4986 200 5062 288
rect 5114 386 5182 400
rect 5114 214 5136 386
rect 5168 214 5182 386
rect 5114 200 5182 214
<< ndiffc >>
rect 216 1338 248 1710
rect 318 1338 350 1710
rect 420 1338 452 1710
rect 522 1338 554 1710
rect 624 1338 656 1710
rect 726 1338 758 1710
rect 828 1338 860 1710
rect 930 1338 962 1710
rect 1032 1338 1064 1710
rect 1134 1338 1166 1710
rect 1236 1338 1268 1710
rect 1338 1338 1370 1710
rect 1440 1338 1472 1710
rect 1542 1338 1574 1710
rect 1644 1338 1676 1710
rect 1746 1338 1778 1710
rect 1848 1338 1880 1710
rect 1950 1338 1982 1710
rect 2052 1338 2084 1710
rect 2154 1338 2186 1710
rect 2256 1338 2288 1710
rect 2358 1338 2390 1710
rect 2460 1338 2492 1710
rect 2562 1338 2594 1710
rect 2664 1338 2696 1710
rect 216 690 248 1062
rect 318 690 350 1062
rect 420 690 452 1062
rect 522 690 554 1062
rect 624 690 656 1062
rect 726 690 758 1062
rect 828 690 860 1062
rect 930 690 962 1062
rect 1032 690 1064 1062
rect 1134 690 1166 1062
rect 1236 690 1268 1062
rect 1338 690 1370 1062
rect 1440 690 1472 1062
rect 1542 690 1574 1062
rect 1644 690 1676 1062
rect 1746 690 1778 1062
rect 1848 690 1880 1062
rect 1950 690 1982 1062
rect 2052 690 2084 1062
rect 2154 690 2186 1062
rect 2256 690 2288 1062
rect 2358 690 2390 1062
rect 2460 690 2492 1062
rect 2562 690 2594 1062
rect 2664 690 2696 1062
rect 3092 730 3124 1302
rect 3194 730 3226 1302
rect 3296 730 3328 1302
rect 3398 730 3430 1302
rect 3500 730 3532 1302
rect 3602 730 3634 1302
rect 3704 730 3736 1302
rect 3806 730 3838 1302
rect 3908 730 3940 1302
rect 4010 730 4042 1302
rect 4112 730 4144 1302
rect 4214 730 4246 1302
rect 4316 730 4348 1302
rect 4418 730 4450 1302
rect 4520 730 4552 1302
rect 4622 730 4654 1302
rect 4724 730 4756 1302
rect 4826 730 4858 1302
rect 4928 730 4960 1302
rect 5030 730 5062 1302
rect 5132 730 5164 1302
rect 800 214 832 386
rect 928 288 960 386
rect 1056 214 1088 386
rect 1184 288 1216 386
rect 1312 214 1344 386
rect 1440 288 1472 386
rect 1568 214 1600 386
rect 1696 288 1728 386
rect 1824 214 1856 386
rect 1952 288 1984 386
rect 2080 214 2112 386
rect 3088 214 3120 386
rect 3216 288 3248 386
rect 3344 214 3376 386
rect 3472 288 3504 386
rect 3600 214 3632 386
rect 3728 288 3760 386
rect 3856 214 3888 386
rect 3984 288 4016 386
rect 4112 214 4144 386
rect 4240 288 4272 386
rect 4368 214 4400 386
rect 4496 288 4528 386
rect 4624 214 4656 386
rect 4752 288 4784 386
rect 4880 214 4912 386
rect 5008 288 5040 386
rect 5136 214 5168 386
<< ptapdiff >>
rect 0 36 18 96
rect 5262 36 5280 96
<< ptapdiffcont >>
rect 18 36 5262 96
<< poly >>
rect 3503 2170 3703 2184
rect 3503 2138 3517 2170
rect 3689 2138 3703 2170
rect 3503 2098 3703 2138
rect 384 1926 470 1940
rect 384 1854 398 1926
rect 430 1854 470 1926
rect 384 1840 470 1854
rect 790 1926 876 1940
rect 790 1854 830 1926
rect 862 1854 876 1926
rect 790 1840 876 1854
rect 2036 1926 2122 1940
rect 2036 1854 2050 1926
rect 2082 1854 2122 1926
rect 2036 1840 2122 1854
rect 2442 1926 2528 1940
rect 2442 1854 2482 1926
rect 2514 1854 2528 1926
rect 2442 1840 2528 1854
rect 270 1724 296 1760
rect 372 1724 398 1760
rect 474 1724 500 1760
rect 576 1724 602 1760
rect 678 1724 704 1760
rect 780 1724 806 1760
rect 882 1724 908 1760
rect 984 1724 1010 1760
rect 1086 1724 1112 1760
rect 1188 1724 1214 1760
rect 1290 1724 1316 1760
rect 1392 1724 1418 1760
rect 1494 1724 1520 1760
rect 1596 1724 1622 1760
rect 1698 1724 1724 1760
rect 1800 1724 1826 1760
rect 1902 1724 1928 1760
rect 2004 1724 2030 1760
rect 2106 1724 2132 1760
rect 2208 1724 2234 1760
rect 2310 1724 2336 1760
rect 2412 1724 2438 1760
rect 2514 1724 2540 1760
rect 2616 1724 2642 1760
rect 3503 1458 3703 1498
rect 3503 1426 3517 1458
rect 3689 1426 3703 1458
rect 3503 1412 3703 1426
rect 4553 2170 4753 2184
rect 4553 2138 4567 2170
rect 4739 2138 4753 2170
rect 4553 2098 4753 2138
rect 4553 1458 4753 1498
rect 4553 1426 4567 1458
rect 4739 1426 4753 1458
rect 4553 1412 4753 1426
rect 114 1288 174 1302
rect 270 1288 296 1324
rect 372 1288 398 1324
rect 474 1288 500 1324
rect 576 1288 602 1324
rect 678 1288 704 1324
rect 780 1288 806 1324
rect 882 1288 908 1324
rect 984 1288 1010 1324
rect 1086 1288 1112 1324
rect 1188 1288 1214 1324
rect 1290 1288 1316 1324
rect 1392 1288 1418 1324
rect 114 1256 128 1288
rect 160 1256 1418 1288
rect 114 1242 174 1256
rect 18 1198 78 1212
rect 1494 1198 1520 1324
rect 1596 1198 1622 1324
rect 1698 1198 1724 1324
rect 1800 1198 1826 1324
rect 1902 1198 1928 1324
rect 2004 1198 2030 1324
rect 2106 1198 2132 1324
rect 2208 1198 2234 1324
rect 2310 1198 2336 1324
rect 2412 1198 2438 1324
rect 2514 1198 2540 1324
rect 2616 1198 2642 1324
rect 3146 1316 3172 1352
rect 3248 1316 3274 1352
rect 3350 1316 3376 1352
rect 3452 1316 3478 1352
rect 3554 1316 3580 1352
rect 3656 1316 3682 1352
rect 3758 1316 3784 1352
rect 3860 1316 3886 1352
rect 3962 1316 3988 1352
rect 4064 1316 4090 1352
rect 4166 1316 4192 1352
rect 4268 1316 4294 1352
rect 4370 1316 4396 1352
rect 4472 1316 4498 1352
rect 4574 1316 4600 1352
rect 4676 1316 4702 1352
rect 4778 1316 4804 1352
rect 4880 1316 4906 1352
rect 4982 1316 5008 1352
rect 5084 1316 5110 1352
rect 18 1166 32 1198
rect 64 1166 2642 1198
rect 18 1152 78 1166
rect 270 1076 296 1112
rect 372 1076 398 1112
rect 474 1076 500 1112
rect 576 1076 602 1112
rect 678 1076 704 1112
rect 780 1076 806 1112
rect 882 1076 908 1112
rect 984 1076 1010 1112
rect 1086 1076 1112 1112
rect 1188 1076 1214 1112
rect 1290 1076 1316 1112
rect 1392 1076 1418 1112
rect 1494 1076 1520 1112
rect 1596 1076 1622 1112
rect 1698 1076 1724 1112
rect 1800 1076 1826 1112
rect 1902 1076 1928 1112
rect 2004 1076 2030 1112
rect 2106 1076 2132 1112
rect 2208 1076 2234 1112
rect 2310 1076 2336 1112
rect 2412 1076 2438 1112
rect 2514 1076 2540 1112
rect 2616 1076 2642 1112
rect 2802 680 2862 694
rect 3146 680 3172 716
rect 3248 680 3274 716
rect 3350 680 3376 716
rect 3452 680 3478 716
rect 3554 680 3580 716
rect 3656 680 3682 716
rect 3758 680 3784 716
rect 3860 680 3886 716
rect 3962 680 3988 716
rect 4064 680 4090 716
rect 18 640 78 654
rect 270 640 296 676
rect 372 640 398 676
rect 474 640 500 676
rect 576 640 602 676
rect 678 640 704 676
rect 780 640 806 676
rect 882 640 908 676
rect 984 640 1010 676
rect 1086 640 1112 676
rect 1188 640 1214 676
rect 1290 640 1316 676
rect 1392 640 1418 676
rect 18 608 32 640
rect 64 608 1418 640
rect 18 594 78 608
rect 114 550 174 564
rect 1494 550 1520 676
rect 1596 550 1622 676
rect 1698 550 1724 676
rect 1800 550 1826 676
rect 1902 550 1928 676
rect 2004 550 2030 676
rect 2106 550 2132 676
rect 2208 550 2234 676
rect 2310 550 2336 676
rect 2412 550 2438 676
rect 2514 550 2540 676
rect 2616 550 2642 676
rect 2802 648 2816 680
rect 2848 648 4090 680
rect 2802 634 2862 648
rect 114 518 128 550
rect 160 518 2642 550
rect 3792 590 3852 604
rect 4166 590 4192 716
rect 4268 590 4294 716
rect 4370 590 4396 716
rect 4472 590 4498 716
rect 4574 590 4600 716
rect 4676 590 4702 716
rect 4778 590 4804 716
rect 4880 590 4906 716
rect 4982 590 5008 716
rect 5084 590 5110 716
rect 3792 558 3806 590
rect 3838 558 5110 590
rect 3792 544 3852 558
rect 114 504 174 518
rect 2186 468 2246 482
rect 854 436 2200 468
rect 2232 436 5114 468
rect 854 400 906 436
rect 982 400 1034 436
rect 1110 400 1162 436
rect 1238 400 1290 436
rect 1366 400 1418 436
rect 1494 400 1546 436
rect 1622 400 1674 436
rect 1750 400 1802 436
rect 1878 400 1930 436
rect 2006 400 2058 436
rect 2186 422 2246 436
rect 3142 400 3194 436
rect 3270 400 3322 436
rect 3398 400 3450 436
rect 3526 400 3578 436
rect 3654 400 3706 436
rect 3782 400 3834 436
rect 3910 400 3962 436
rect 4038 400 4090 436
rect 4166 400 4218 436
rect 4294 400 4346 436
rect 4422 400 4474 436
rect 4550 400 4602 436
rect 4678 400 4730 436
rect 4806 400 4858 436
rect 4934 400 4986 436
rect 5062 400 5114 436
rect 854 164 906 200
rect 982 164 1034 200
rect 1110 164 1162 200
rect 1238 164 1290 200
rect 1366 164 1418 200
rect 1494 164 1546 200
rect 1622 164 1674 200
rect 1750 164 1802 200
rect 1878 164 1930 200
rect 2006 164 2058 200
rect 3142 164 3194 200
rect 3270 164 3322 200
rect 3398 164 3450 200
rect 3526 164 3578 200
rect 3654 164 3706 200
rect 3782 164 3834 200
rect 3910 164 3962 200
rect 4038 164 4090 200
rect 4166 164 4218 200
rect 4294 164 4346 200
rect 4422 164 4474 200
rect 4550 164 4602 200
rect 4678 164 4730 200
rect 4806 164 4858 200
rect 4934 164 4986 200
rect 5062 164 5114 200
<< polycont >>
rect 3517 2138 3689 2170
rect 398 1854 430 1926
rect 830 1854 862 1926
rect 2050 1854 2082 1926
rect 2482 1854 2514 1926
rect 3517 1426 3689 1458
rect 4567 2138 4739 2170
rect 4567 1426 4739 1458
rect 128 1256 160 1288
rect 32 1166 64 1198
rect 32 608 64 640
rect 2816 648 2848 680
rect 128 518 160 550
rect 3806 558 3838 590
rect 2200 436 2232 468
<< ppolyres >>
rect 470 1840 790 1940
rect 2122 1840 2442 1940
rect 3503 1498 3703 2098
rect 4553 1498 4753 2098
<< metal1 >>
rect 0 2170 5280 2268
rect 0 2138 3517 2170
rect 3689 2138 4567 2170
rect 4739 2138 5280 2170
rect 0 2016 5280 2138
rect 796 1926 896 2016
rect 304 1910 398 1926
rect 430 1910 440 1926
rect 304 1870 310 1910
rect 350 1870 394 1910
rect 434 1870 440 1910
rect 304 1854 398 1870
rect 430 1854 440 1870
rect 796 1854 830 1926
rect 862 1854 896 1926
rect 2016 1926 2116 2016
rect 2016 1854 2050 1926
rect 2082 1854 2116 1926
rect 2472 1910 2482 1926
rect 2514 1910 2608 1926
rect 2472 1870 2478 1910
rect 2518 1870 2562 1910
rect 2602 1870 2608 1910
rect 2472 1854 2482 1870
rect 2514 1854 2608 1870
rect 818 1806 870 1812
rect 2042 1806 2094 1812
rect 206 1796 2706 1806
rect 206 1756 824 1796
rect 864 1756 2048 1796
rect 2088 1756 2706 1796
rect 206 1746 2706 1756
rect 206 1710 258 1746
rect 410 1710 462 1746
rect 614 1710 666 1746
rect 818 1710 870 1746
rect 1022 1710 1074 1746
rect 1226 1710 1278 1746
rect 1430 1710 1482 1746
rect 1634 1710 1686 1746
rect 1838 1710 1890 1746
rect 2042 1710 2094 1746
rect 2246 1710 2298 1746
rect 2450 1710 2502 1746
rect 2654 1710 2706 1746
rect 206 1338 216 1710
rect 248 1338 258 1710
rect 308 1338 318 1710
rect 350 1338 360 1710
rect 410 1338 420 1710
rect 452 1338 462 1710
rect 512 1338 522 1710
rect 554 1338 564 1710
rect 614 1338 624 1710
rect 656 1338 666 1710
rect 716 1338 726 1710
rect 758 1338 768 1710
rect 818 1338 828 1710
rect 860 1338 870 1710
rect 920 1338 930 1710
rect 962 1338 972 1710
rect 1022 1338 1032 1710
rect 1064 1338 1074 1710
rect 1124 1338 1134 1710
rect 1166 1338 1176 1710
rect 1226 1338 1236 1710
rect 1268 1338 1278 1710
rect 1328 1338 1338 1710
rect 1370 1338 1380 1710
rect 1430 1338 1440 1710
rect 1472 1338 1482 1710
rect 1532 1338 1542 1710
rect 1574 1338 1584 1710
rect 1634 1338 1644 1710
rect 1676 1338 1686 1710
rect 1736 1338 1746 1710
rect 1778 1338 1788 1710
rect 1838 1338 1848 1710
rect 1880 1338 1890 1710
rect 1940 1338 1950 1710
rect 1982 1338 1992 1710
rect 2042 1338 2052 1710
rect 2084 1338 2094 1710
rect 2144 1338 2154 1710
rect 2186 1338 2196 1710
rect 2246 1338 2256 1710
rect 2288 1338 2298 1710
rect 2348 1338 2358 1710
rect 2390 1338 2400 1710
rect 2450 1338 2460 1710
rect 2492 1338 2502 1710
rect 2552 1338 2562 1710
rect 2594 1338 2604 1710
rect 2654 1338 2664 1710
rect 2696 1338 2706 1710
rect 3517 1458 3689 1468
rect 3184 1426 3517 1438
rect 4567 1458 4739 1468
rect 3689 1426 4106 1438
rect 3184 1408 4106 1426
rect 3184 1368 4060 1408
rect 4100 1368 4106 1408
rect 3184 1338 4106 1368
rect 4150 1426 4567 1438
rect 4739 1426 5072 1438
rect 4150 1408 5072 1426
rect 4150 1368 4156 1408
rect 4196 1368 5072 1408
rect 4150 1338 5072 1368
rect 118 1292 170 1308
rect 308 1302 360 1338
rect 512 1302 564 1338
rect 716 1302 768 1338
rect 920 1302 972 1338
rect 1124 1302 1176 1338
rect 1328 1302 1380 1338
rect 1532 1302 1584 1338
rect 1736 1302 1788 1338
rect 1940 1302 1992 1338
rect 2144 1302 2196 1338
rect 2348 1302 2400 1338
rect 2552 1302 2604 1338
rect 3184 1302 3236 1338
rect 3388 1302 3440 1338
rect 3592 1302 3644 1338
rect 3796 1302 3848 1338
rect 4000 1302 4052 1338
rect 4204 1302 4256 1338
rect 4408 1302 4460 1338
rect 4612 1302 4664 1338
rect 4816 1302 4868 1338
rect 5020 1302 5072 1338
rect 118 1252 124 1292
rect 164 1252 170 1292
rect 118 1236 170 1252
rect 304 1282 1380 1302
rect 304 1242 310 1282
rect 350 1242 394 1282
rect 434 1242 1334 1282
rect 1374 1242 1380 1282
rect 304 1222 1380 1242
rect 1430 1282 2858 1302
rect 1430 1242 2478 1282
rect 2518 1242 2562 1282
rect 2602 1242 2812 1282
rect 2852 1242 2858 1282
rect 1430 1222 2858 1242
rect 22 1202 74 1218
rect 22 1162 28 1202
rect 68 1162 74 1202
rect 1430 1178 1482 1222
rect 22 1146 74 1162
rect 308 1098 1482 1178
rect 1532 1158 2954 1178
rect 1532 1118 1538 1158
rect 1578 1118 2908 1158
rect 2948 1118 2954 1158
rect 1532 1098 2954 1118
rect 308 1062 360 1098
rect 512 1062 564 1098
rect 716 1062 768 1098
rect 920 1062 972 1098
rect 1124 1062 1176 1098
rect 1328 1062 1380 1098
rect 1532 1062 1584 1098
rect 1736 1062 1788 1098
rect 1940 1062 1992 1098
rect 2144 1062 2196 1098
rect 2348 1062 2400 1098
rect 2552 1062 2604 1098
rect 206 690 216 1062
rect 248 690 258 1062
rect 308 690 318 1062
rect 350 690 360 1062
rect 410 690 420 1062
rect 452 690 462 1062
rect 512 690 522 1062
rect 554 690 564 1062
rect 614 690 624 1062
rect 656 690 666 1062
rect 716 690 726 1062
rect 758 690 768 1062
rect 818 690 828 1062
rect 860 690 870 1062
rect 920 690 930 1062
rect 962 690 972 1062
rect 1022 690 1032 1062
rect 1064 690 1074 1062
rect 1124 690 1134 1062
rect 1166 690 1176 1062
rect 1226 690 1236 1062
rect 1268 690 1278 1062
rect 1328 690 1338 1062
rect 1370 690 1380 1062
rect 1430 690 1440 1062
rect 1472 690 1482 1062
rect 1532 690 1542 1062
rect 1574 690 1584 1062
rect 1634 690 1644 1062
rect 1676 690 1686 1062
rect 1736 690 1746 1062
rect 1778 690 1788 1062
rect 1838 690 1848 1062
rect 1880 690 1890 1062
rect 1940 690 1950 1062
rect 1982 690 1992 1062
rect 2042 690 2052 1062
rect 2084 690 2094 1062
rect 2144 690 2154 1062
rect 2186 690 2196 1062
rect 2246 690 2256 1062
rect 2288 690 2298 1062
rect 2348 690 2358 1062
rect 2390 690 2400 1062
rect 2450 690 2460 1062
rect 2492 690 2502 1062
rect 2552 690 2562 1062
rect 2594 690 2604 1062
rect 2654 690 2664 1062
rect 2696 690 2706 1062
rect 3082 730 3092 1302
rect 3124 730 3134 1302
rect 3184 730 3194 1302
rect 3226 730 3236 1302
rect 3286 730 3296 1302
rect 3328 730 3338 1302
rect 3388 730 3398 1302
rect 3430 730 3440 1302
rect 3490 730 3500 1302
rect 3532 730 3542 1302
rect 3592 730 3602 1302
rect 3634 730 3644 1302
rect 3694 730 3704 1302
rect 3736 730 3746 1302
rect 3796 730 3806 1302
rect 3838 730 3848 1302
rect 3898 730 3908 1302
rect 3940 730 3950 1302
rect 4000 730 4010 1302
rect 4042 730 4052 1302
rect 4102 730 4112 1302
rect 4144 730 4154 1302
rect 4204 730 4214 1302
rect 4246 730 4256 1302
rect 4306 730 4316 1302
rect 4348 730 4358 1302
rect 4408 730 4418 1302
rect 4450 730 4460 1302
rect 4510 730 4520 1302
rect 4552 730 4562 1302
rect 4612 730 4622 1302
rect 4654 730 4664 1302
rect 4714 730 4724 1302
rect 4756 730 4766 1302
rect 4816 730 4826 1302
rect 4858 730 4868 1302
rect 4918 730 4928 1302
rect 4960 730 4970 1302
rect 5020 730 5030 1302
rect 5062 730 5072 1302
rect 5122 730 5132 1302
rect 5164 730 5174 1302
rect 22 644 74 660
rect 22 604 28 644
rect 68 604 74 644
rect 22 588 74 604
rect 206 604 258 690
rect 410 604 462 690
rect 614 604 666 690
rect 818 604 870 690
rect 1022 604 1074 690
rect 1226 604 1278 690
rect 1430 604 1482 690
rect 1634 604 1686 690
rect 1838 604 1890 690
rect 2042 604 2094 690
rect 2246 604 2298 690
rect 2450 604 2502 690
rect 2654 604 2706 690
rect 2806 684 2858 700
rect 2806 644 2812 684
rect 2852 644 2858 684
rect 2806 628 2858 644
rect 206 584 2706 604
rect 118 554 170 570
rect 118 514 124 554
rect 164 514 170 554
rect 206 544 824 584
rect 864 544 2048 584
rect 2088 544 2706 584
rect 206 524 2706 544
rect 118 498 170 514
rect 918 386 970 524
rect 1174 386 1226 524
rect 1430 386 1482 524
rect 1686 386 1738 524
rect 1942 386 1994 524
rect 3082 502 3134 730
rect 3286 502 3338 730
rect 3490 502 3542 730
rect 3694 502 3746 730
rect 3796 594 3848 610
rect 3796 554 3802 594
rect 3842 554 3848 594
rect 3796 538 3848 554
rect 3898 502 3950 730
rect 4102 502 4154 730
rect 4306 502 4358 730
rect 4510 502 4562 730
rect 4714 502 4766 730
rect 4918 502 4970 730
rect 5122 502 5174 730
rect 2190 472 2242 488
rect 2190 432 2196 472
rect 2236 432 2242 472
rect 2190 416 2242 432
rect 3082 422 5174 502
rect 3206 386 3258 422
rect 3462 386 3514 422
rect 3718 386 3770 422
rect 3974 386 4026 422
rect 4230 386 4282 422
rect 4486 386 4538 422
rect 4742 386 4794 422
rect 4998 386 5050 422
rect 790 252 800 386
rect 0 214 800 252
rect 832 252 842 386
rect 918 288 928 386
rect 960 288 970 386
rect 1046 252 1056 386
rect 832 214 1056 252
rect 1088 252 1098 386
rect 1174 288 1184 386
rect 1216 288 1226 386
rect 1302 252 1312 386
rect 1088 214 1312 252
rect 1344 252 1354 386
rect 1430 288 1440 386
rect 1472 288 1482 386
rect 1558 252 1568 386
rect 1344 214 1568 252
rect 1600 252 1610 386
rect 1686 288 1696 386
rect 1728 288 1738 386
rect 1814 252 1824 386
rect 1600 214 1824 252
rect 1856 252 1866 386
rect 1942 288 1952 386
rect 1984 288 1994 386
rect 2070 252 2080 386
rect 1856 214 2080 252
rect 2112 252 2122 386
rect 3078 252 3088 386
rect 2112 214 3088 252
rect 3120 252 3130 386
rect 3206 288 3216 386
rect 3248 288 3258 386
rect 3334 252 3344 386
rect 3120 214 3344 252
rect 3376 252 3386 386
rect 3462 288 3472 386
rect 3504 288 3514 386
rect 3590 252 3600 386
rect 3376 214 3600 252
rect 3632 252 3642 386
rect 3718 288 3728 386
rect 3760 288 3770 386
rect 3846 252 3856 386
rect 3632 214 3856 252
rect 3888 252 3898 386
rect 3974 288 3984 386
rect 4016 288 4026 386
rect 4102 252 4112 386
rect 3888 214 4112 252
rect 4144 252 4154 386
rect 4230 288 4240 386
rect 4272 288 4282 386
rect 4358 252 4368 386
rect 4144 214 4368 252
rect 4400 252 4410 386
rect 4486 288 4496 386
rect 4528 288 4538 386
rect 4614 252 4624 386
rect 4400 214 4624 252
rect 4656 252 4666 386
rect 4742 288 4752 386
rect 4784 288 4794 386
rect 4870 252 4880 386
rect 4656 214 4880 252
rect 4912 252 4922 386
rect 4998 288 5008 386
rect 5040 288 5050 386
rect 5126 252 5136 386
rect 4912 214 5136 252
rect 5168 252 5178 386
rect 5168 214 5280 252
rect 0 96 5280 214
rect 0 36 18 96
rect 5262 36 5280 96
rect 0 0 5280 36
<< via1 >>
rect 310 1870 350 1910
rect 394 1870 398 1910
rect 398 1870 430 1910
rect 430 1870 434 1910
rect 2478 1870 2482 1910
rect 2482 1870 2514 1910
rect 2514 1870 2518 1910
rect 2562 1870 2602 1910
rect 824 1756 864 1796
rect 2048 1756 2088 1796
rect 4060 1368 4100 1408
rect 4156 1368 4196 1408
rect 124 1288 164 1292
rect 124 1256 128 1288
rect 128 1256 160 1288
rect 160 1256 164 1288
rect 124 1252 164 1256
rect 310 1242 350 1282
rect 394 1242 434 1282
rect 1334 1242 1374 1282
rect 2478 1242 2518 1282
rect 2562 1242 2602 1282
rect 2812 1242 2852 1282
rect 28 1198 68 1202
rect 28 1166 32 1198
rect 32 1166 64 1198
rect 64 1166 68 1198
rect 28 1162 68 1166
rect 1538 1118 1578 1158
rect 2908 1118 2948 1158
rect 28 640 68 644
rect 28 608 32 640
rect 32 608 64 640
rect 64 608 68 640
rect 28 604 68 608
rect 2812 680 2852 684
rect 2812 648 2816 680
rect 2816 648 2848 680
rect 2848 648 2852 680
rect 2812 644 2852 648
rect 124 550 164 554
rect 124 518 128 550
rect 128 518 160 550
rect 160 518 164 550
rect 124 514 164 518
rect 824 544 864 584
rect 2048 544 2088 584
rect 3802 590 3842 594
rect 3802 558 3806 590
rect 3806 558 3838 590
rect 3838 558 3842 590
rect 3802 554 3842 558
rect 2196 468 2236 472
rect 2196 436 2200 468
rect 2200 436 2232 468
rect 2232 436 2236 468
rect 2196 432 2236 436
<< metal2 >>
rect 28 1202 68 1980
rect 28 644 68 1162
rect 28 504 68 604
rect 124 1292 164 1980
rect 124 554 164 1252
rect 310 1910 434 1920
rect 350 1870 394 1910
rect 310 1282 434 1870
rect 2478 1910 2602 1920
rect 2518 1870 2562 1910
rect 350 1242 394 1282
rect 310 1232 434 1242
rect 824 1796 864 1806
rect 824 584 864 1756
rect 2048 1796 2088 1806
rect 1334 1282 1598 1302
rect 1374 1242 1598 1282
rect 1334 1222 1598 1242
rect 1518 1158 1598 1222
rect 1518 1118 1538 1158
rect 1578 1118 1598 1158
rect 1518 1108 1598 1118
rect 824 534 864 544
rect 2048 584 2088 1756
rect 2478 1282 2602 1870
rect 4060 1408 4100 1980
rect 2518 1242 2562 1282
rect 2478 1232 2602 1242
rect 2812 1282 2852 1292
rect 2048 534 2088 544
rect 2196 1154 2236 1164
rect 124 504 164 514
rect 2196 472 2236 1114
rect 2812 684 2852 1242
rect 2812 634 2852 644
rect 2908 1158 2948 1168
rect 2908 594 2948 1118
rect 4060 716 4100 1368
rect 4156 1408 4196 1980
rect 4156 716 4196 1368
rect 3802 594 3842 604
rect 2908 554 3802 594
rect 3802 544 3842 554
rect 2196 422 2236 432
<< via2 >>
rect 2196 1114 2236 1154
<< metal3 >>
rect 0 1154 5280 1176
rect 0 1114 2196 1154
rect 2236 1114 5280 1154
rect 0 1092 5280 1114
<< labels >>
flabel metal2 28 504 68 1980 0 FreeSans 160 0 0 0 AP
port 1 nsew signal input
flabel metal2 124 504 164 1980 0 FreeSans 160 0 0 0 AN
port 2 nsew signal input
flabel metal2 4060 716 4100 1980 0 FreeSans 160 0 0 0 YP
port 3 nsew signal output
flabel metal2 4156 716 4196 1980 0 FreeSans 160 0 0 0 YN
port 4 nsew signal output
flabel metal1 0 2016 5280 2268 0 FreeSans 160 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 0 5280 252 0 FreeSans 160 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal3 0 1092 5280 1176 0 FreeSans 160 0 0 0 VBIAS
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5280 2268
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
