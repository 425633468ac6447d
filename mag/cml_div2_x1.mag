magic
tech ihp-sg13g2
timestamp 1797784596
<< checkpaint >>
rect -1000 -1000 5320 2134
<< nwell >>
rect 0 756 4320 1103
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
rect 2226 554 2239 654
rect 2277 554 2290 654
rect 2328 554 2341 654
rect 2379 554 2392 654
rect 2430 554 2443 654
rect 2481 554 2494 654
rect 2532 554 2545 654
rect 2583 554 2596 654
rect 2634 554 2647 654
rect 2685 554 2698 654
rect 2736 554 2749 654
rect 2787 554 2800 654
rect 2838 554 2851 654
rect 2889 554 2902 654
rect 2940 554 2953 654
rect 2991 554 3004 654
rect 3042 554 3055 654
rect 3093 554 3106 654
rect 3399 554 3412 654
rect 3450 554 3463 654
rect 3501 554 3514 654
rect 3552 554 3565 654
rect 3603 554 3616 654
rect 3654 554 3667 654
rect 3705 554 3718 654
rect 3756 554 3769 654
rect 3807 554 3820 654
rect 3858 554 3871 654
rect 3909 554 3922 654
rect 3960 554 3973 654
rect 4011 554 4024 654
rect 4062 554 4075 654
rect 4113 554 4126 654
rect 4164 554 4177 654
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
rect 2875 210 2888 304
rect 2926 210 2939 304
rect 2977 210 2990 304
rect 3028 210 3041 304
rect 3079 210 3092 304
rect 3130 210 3143 304
rect 3181 210 3194 304
rect 3232 210 3245 304
rect 3283 210 3296 304
rect 3334 210 3347 304
rect 3385 210 3398 304
rect 3436 210 3449 304
rect 3487 210 3500 304
rect 3538 210 3551 304
rect 3589 210 3602 304
rect 3640 210 3653 304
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
rect 3028 940 3041 1030
rect 3079 940 3092 1030
rect 3130 940 3143 1030
rect 3181 940 3194 1030
rect 3232 940 3245 1030
rect 3283 940 3296 1030
rect 3334 940 3347 1030
rect 3385 940 3398 1030
rect 3436 940 3449 1030
rect 3487 940 3500 1030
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
rect 2192 647 2226 654
rect 2192 561 2199 647
rect 2215 561 2226 647
rect 2192 554 2226 561
rect 2239 647 2277 654
rect 2239 561 2250 647
rect 2266 561 2277 647
rect 2239 554 2277 561
rect 2290 647 2328 654
rect 2290 561 2301 647
rect 2317 561 2328 647
rect 2290 554 2328 561
rect 2341 647 2379 654
rect 2341 561 2352 647
rect 2368 561 2379 647
rect 2341 554 2379 561
rect 2392 647 2430 654
rect 2392 561 2403 647
rect 2419 561 2430 647
rect 2392 554 2430 561
rect 2443 647 2481 654
rect 2443 561 2454 647
rect 2470 561 2481 647
rect 2443 554 2481 561
rect 2494 647 2532 654
rect 2494 561 2505 647
rect 2521 561 2532 647
rect 2494 554 2532 561
rect 2545 647 2583 654
rect 2545 561 2556 647
rect 2572 561 2583 647
rect 2545 554 2583 561
rect 2596 647 2634 654
rect 2596 561 2607 647
rect 2623 561 2634 647
rect 2596 554 2634 561
rect 2647 647 2685 654
rect 2647 561 2658 647
rect 2674 561 2685 647
rect 2647 554 2685 561
rect 2698 647 2736 654
rect 2698 561 2709 647
rect 2725 561 2736 647
rect 2698 554 2736 561
rect 2749 647 2787 654
rect 2749 561 2760 647
rect 2776 561 2787 647
rect 2749 554 2787 561
rect 2800 647 2838 654
rect 2800 561 2811 647
rect 2827 561 2838 647
rect 2800 554 2838 561
rect 2851 647 2889 654
rect 2851 561 2862 647
rect 2878 561 2889 647
rect 2851 554 2889 561
rect 2902 647 2940 654
rect 2902 561 2913 647
rect 2929 561 2940 647
rect 2902 554 2940 561
rect 2953 647 2991 654
rect 2953 561 2964 647
rect 2980 561 2991 647
rect 2953 554 2991 561
rect 3004 647 3042 654
rect 3004 561 3015 647
rect 3031 561 3042 647
rect 3004 554 3042 561
rect 3055 647 3093 654
rect 3055 561 3066 647
rect 3082 561 3093 647
rect 3055 554 3093 561
rect 3106 647 3140 654
rect 3106 561 3117 647
rect 3133 561 3140 647
rect 3106 554 3140 561
rect 3365 647 3399 654
rect 3365 561 3372 647
rect 3388 561 3399 647
rect 3365 554 3399 561
rect 3412 647 3450 654
rect 3412 561 3423 647
rect 3439 561 3450 647
rect 3412 554 3450 561
rect 3463 647 3501 654
rect 3463 561 3474 647
rect 3490 561 3501 647
rect 3463 554 3501 561
rect 3514 647 3552 654
rect 3514 561 3525 647
rect 3541 561 3552 647
rect 3514 554 3552 561
rect 3565 647 3603 654
rect 3565 561 3576 647
rect 3592 561 3603 647
rect 3565 554 3603 561
rect 3616 647 3654 654
rect 3616 561 3627 647
rect 3643 561 3654 647
rect 3616 554 3654 561
rect 3667 647 3705 654
rect 3667 561 3678 647
rect 3694 561 3705 647
rect 3667 554 3705 561
rect 3718 647 3756 654
rect 3718 561 3729 647
rect 3745 561 3756 647
rect 3718 554 3756 561
rect 3769 647 3807 654
rect 3769 561 3780 647
rect 3796 561 3807 647
rect 3769 554 3807 561
rect 3820 647 3858 654
rect 3820 561 3831 647
rect 3847 561 3858 647
rect 3820 554 3858 561
rect 3871 647 3909 654
rect 3871 561 3882 647
rect 3898 561 3909 647
rect 3871 554 3909 561
rect 3922 647 3960 654
rect 3922 561 3933 647
rect 3949 561 3960 647
rect 3922 554 3960 561
rect 3973 647 4011 654
rect 3973 561 3984 647
rect 4000 561 4011 647
rect 3973 554 4011 561
rect 4024 647 4062 654
rect 4024 561 4035 647
rect 4051 561 4062 647
rect 4024 554 4062 561
rect 4075 647 4113 654
rect 4075 561 4086 647
rect 4102 561 4113 647
rect 4075 554 4113 561
rect 4126 647 4164 654
rect 4126 561 4137 647
rect 4153 561 4164 647
rect 4126 554 4164 561
rect 4177 647 4211 654
rect 4177 561 4188 647
rect 4204 561 4211 647
rect 4177 554 4211 561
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
rect 2841 297 2875 304
rect 2841 217 2848 297
rect 2864 217 2875 297
rect 2841 210 2875 217
rect 2888 297 2926 304
rect 2888 217 2899 297
rect 2915 217 2926 297
rect 2888 210 2926 217
rect 2939 297 2977 304
rect 2939 217 2950 297
rect 2966 217 2977 297
rect 2939 210 2977 217
rect 2990 297 3028 304
rect 2990 217 3001 297
rect 3017 217 3028 297
rect 2990 210 3028 217
rect 3041 297 3079 304
rect 3041 217 3052 297
rect 3068 217 3079 297
rect 3041 210 3079 217
rect 3092 297 3130 304
rect 3092 217 3103 297
rect 3119 217 3130 297
rect 3092 210 3130 217
rect 3143 297 3181 304
rect 3143 217 3154 297
rect 3170 217 3181 297
rect 3143 210 3181 217
rect 3194 297 3232 304
rect 3194 217 3205 297
rect 3221 217 3232 297
rect 3194 210 3232 217
rect 3245 297 3283 304
rect 3245 217 3256 297
rect 3272 217 3283 297
rect 3245 210 3283 217
rect 3296 297 3334 304
rect 3296 217 3307 297
rect 3323 217 3334 297
rect 3296 210 3334 217
rect 3347 297 3385 304
rect 3347 217 3358 297
rect 3374 217 3385 297
rect 3347 210 3385 217
rect 3398 297 3436 304
rect 3398 217 3409 297
rect 3425 217 3436 297
rect 3398 210 3436 217
rect 3449 297 3487 304
rect 3449 217 3460 297
rect 3476 217 3487 297
rect 3449 210 3487 217
rect 3500 297 3538 304
rect 3500 217 3511 297
rect 3527 217 3538 297
rect 3500 210 3538 217
rect 3551 297 3589 304
rect 3551 217 3562 297
rect 3578 217 3589 297
rect 3551 210 3589 217
rect 3602 297 3640 304
rect 3602 217 3613 297
rect 3629 217 3640 297
rect 3602 210 3640 217
rect 3653 297 3687 304
rect 3653 217 3664 297
rect 3680 217 3687 297
rect 3653 210 3687 217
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
rect 2994 990 3028 1030
rect 2994 947 3001 990
rect 3017 947 3028 990
rect 2994 940 3028 947
rect 3041 1023 3079 1030
rect 3041 947 3052 1023
rect 3068 947 3079 1023
rect 3041 940 3079 947
rect 3092 990 3130 1030
rect 3092 947 3103 990
rect 3119 947 3130 990
rect 3092 940 3130 947
rect 3143 1023 3181 1030
rect 3143 947 3154 1023
rect 3170 947 3181 1023
rect 3143 940 3181 947
rect 3194 990 3232 1030
rect 3194 947 3205 990
rect 3221 947 3232 990
rect 3194 940 3232 947
rect 3245 1023 3283 1030
rect 3245 947 3256 1023
rect 3272 947 3283 1023
rect 3245 940 3283 947
rect 3296 990 3334 1030
rect 3296 947 3307 990
rect 3323 947 3334 990
rect 3296 940 3334 947
rect 3347 1023 3385 1030
rect 3347 947 3358 1023
rect 3374 947 3385 1023
rect 3347 940 3385 947
rect 3398 990 3436 1030
rect 3398 947 3409 990
rect 3425 947 3436 990
rect 3398 940 3436 947
rect 3449 1023 3487 1030
rect 3449 947 3460 1023
rect 3476 947 3487 1023
rect 3449 940 3487 947
rect 3500 990 3534 1030
rect 3500 947 3511 990
rect 3527 947 3534 990
rect 3500 940 3534 947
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
rect 2199 561 2215 647
rect 2250 561 2266 647
rect 2301 561 2317 647
rect 2352 561 2368 647
rect 2403 561 2419 647
rect 2454 561 2470 647
rect 2505 561 2521 647
rect 2556 561 2572 647
rect 2607 561 2623 647
rect 2658 561 2674 647
rect 2709 561 2725 647
rect 2760 561 2776 647
rect 2811 561 2827 647
rect 2862 561 2878 647
rect 2913 561 2929 647
rect 2964 561 2980 647
rect 3015 561 3031 647
rect 3066 561 3082 647
rect 3117 561 3133 647
rect 3372 561 3388 647
rect 3423 561 3439 647
rect 3474 561 3490 647
rect 3525 561 3541 647
rect 3576 561 3592 647
rect 3627 561 3643 647
rect 3678 561 3694 647
rect 3729 561 3745 647
rect 3780 561 3796 647
rect 3831 561 3847 647
rect 3882 561 3898 647
rect 3933 561 3949 647
rect 3984 561 4000 647
rect 4035 561 4051 647
rect 4086 561 4102 647
rect 4137 561 4153 647
rect 4188 561 4204 647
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
rect 2848 217 2864 297
rect 2899 217 2915 297
rect 2950 217 2966 297
rect 3001 217 3017 297
rect 3052 217 3068 297
rect 3103 217 3119 297
rect 3154 217 3170 297
rect 3205 217 3221 297
rect 3256 217 3272 297
rect 3307 217 3323 297
rect 3358 217 3374 297
rect 3409 217 3425 297
rect 3460 217 3476 297
rect 3511 217 3527 297
rect 3562 217 3578 297
rect 3613 217 3629 297
rect 3664 217 3680 297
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
rect 3001 947 3017 990
rect 3052 947 3068 1023
rect 3103 947 3119 990
rect 3154 947 3170 1023
rect 3205 947 3221 990
rect 3256 947 3272 1023
rect 3307 947 3323 990
rect 3358 947 3374 1023
rect 3409 947 3425 990
rect 3460 947 3476 1023
rect 3511 947 3527 990
<< nsubdiff >>
rect 24 1068 774 1075
rect 24 1038 31 1068
rect 767 1038 774 1068
rect 1434 1068 2136 1075
rect 24 1031 774 1038
rect 1434 1038 1441 1068
rect 2129 1038 2136 1068
rect 1434 1031 2136 1038
rect 2184 1068 2934 1075
rect 2184 1038 2191 1068
rect 2927 1038 2934 1068
rect 3594 1068 4296 1075
rect 2184 1031 2934 1038
rect 3594 1038 3601 1068
rect 4289 1038 4296 1068
rect 3594 1031 4296 1038
<< ptapdiff >>
rect 0 18 9 48
rect 4311 18 4320 48
<< nsubdiffcont >>
rect 31 1038 767 1068
rect 1441 1038 2129 1068
rect 2191 1038 2927 1068
rect 3601 1038 4289 1068
<< ptapdiffcont >>
rect 9 18 4311 48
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
rect 3028 1030 3041 1048
rect 3079 1030 3092 1048
rect 3130 1030 3143 1048
rect 3181 1030 3194 1048
rect 3232 1030 3245 1048
rect 3283 1030 3296 1048
rect 3334 1030 3347 1048
rect 3385 1030 3398 1048
rect 3436 1030 3449 1048
rect 3487 1030 3500 1048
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
rect 3028 922 3041 940
rect 3079 922 3092 940
rect 3130 922 3143 940
rect 3181 922 3194 940
rect 3232 922 3245 940
rect 3283 922 3296 940
rect 3334 922 3347 940
rect 3385 922 3398 940
rect 3436 922 3449 940
rect 3487 922 3500 940
rect 4266 922 4296 929
rect 3028 906 4273 922
rect 4289 906 4296 922
rect 2106 899 2136 906
rect 4266 899 4296 906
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
rect 2238 859 2281 866
rect 2238 773 2245 859
rect 2261 773 2281 859
rect 2238 766 2281 773
rect 2981 859 3024 866
rect 2981 773 3001 859
rect 3017 773 3024 859
rect 2981 766 3024 773
rect 3321 859 3364 866
rect 3321 773 3328 859
rect 3344 773 3364 859
rect 3321 766 3364 773
rect 4064 859 4107 866
rect 4064 773 4084 859
rect 4100 773 4107 859
rect 4064 766 4107 773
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
rect 2226 654 2239 672
rect 2277 654 2290 672
rect 2328 654 2341 672
rect 2379 654 2392 672
rect 2430 654 2443 672
rect 2481 654 2494 672
rect 2532 654 2545 672
rect 2583 654 2596 672
rect 2634 654 2647 672
rect 2685 654 2698 672
rect 2736 654 2749 672
rect 2787 654 2800 672
rect 2838 654 2851 672
rect 2889 654 2902 672
rect 2940 654 2953 672
rect 2991 654 3004 672
rect 3042 654 3055 672
rect 3093 654 3106 672
rect 3399 654 3412 672
rect 3450 654 3463 672
rect 3501 654 3514 672
rect 3552 654 3565 672
rect 3603 654 3616 672
rect 3654 654 3667 672
rect 3705 654 3718 672
rect 3756 654 3769 672
rect 3807 654 3820 672
rect 3858 654 3871 672
rect 3909 654 3922 672
rect 3960 654 3973 672
rect 4011 654 4024 672
rect 4062 654 4075 672
rect 4113 654 4126 672
rect 4164 654 4177 672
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
rect 2226 491 2239 554
rect 2277 491 2290 554
rect 2328 491 2341 554
rect 2379 491 2392 554
rect 2430 491 2443 554
rect 2481 491 2494 554
rect 2532 491 2545 554
rect 2583 491 2596 554
rect 2634 491 2647 554
rect 2685 536 2698 554
rect 2736 536 2749 554
rect 2787 536 2800 554
rect 2838 536 2851 554
rect 2889 536 2902 554
rect 2940 536 2953 554
rect 2991 536 3004 554
rect 3042 536 3055 554
rect 3093 536 3106 554
rect 3225 536 3255 543
rect 2685 520 3232 536
rect 3248 520 3255 536
rect 3225 513 3255 520
rect 3273 536 3303 543
rect 3399 536 3412 554
rect 3450 536 3463 554
rect 3501 536 3514 554
rect 3552 536 3565 554
rect 3603 536 3616 554
rect 3654 536 3667 554
rect 3705 536 3718 554
rect 3756 536 3769 554
rect 3273 520 3280 536
rect 3296 520 3769 536
rect 3273 513 3303 520
rect 3177 491 3207 498
rect 2226 475 3184 491
rect 3200 475 3207 491
rect 1161 468 1191 475
rect 3177 468 3207 475
rect 3321 491 3351 498
rect 3807 491 3820 554
rect 3858 491 3871 554
rect 3909 491 3922 554
rect 3960 491 3973 554
rect 4011 491 4024 554
rect 4062 491 4075 554
rect 4113 491 4126 554
rect 4164 491 4177 554
rect 3321 475 3328 491
rect 3344 475 4177 491
rect 3321 468 3351 475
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
rect 2745 383 2775 390
rect 2745 367 2752 383
rect 2768 367 3653 383
rect 2745 360 2775 367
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
rect 2793 338 2823 345
rect 2793 322 2800 338
rect 2816 322 3245 338
rect 2793 315 2823 322
rect 2875 304 2888 322
rect 2926 304 2939 322
rect 2977 304 2990 322
rect 3028 304 3041 322
rect 3079 304 3092 322
rect 3130 304 3143 322
rect 3181 304 3194 322
rect 3232 304 3245 322
rect 3283 304 3296 367
rect 3334 304 3347 367
rect 3385 304 3398 367
rect 3436 304 3449 367
rect 3487 304 3500 367
rect 3538 304 3551 367
rect 3589 304 3602 367
rect 3640 304 3653 367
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
rect 2875 192 2888 210
rect 2926 192 2939 210
rect 2977 192 2990 210
rect 3028 192 3041 210
rect 3079 192 3092 210
rect 3130 192 3143 210
rect 3181 192 3194 210
rect 3232 192 3245 210
rect 3283 192 3296 210
rect 3334 192 3347 210
rect 3385 192 3398 210
rect 3436 192 3449 210
rect 3487 192 3500 210
rect 3538 192 3551 210
rect 3589 192 3602 210
rect 3640 192 3653 210
<< polycont >>
rect 2113 906 2129 922
rect 4273 906 4289 922
rect 85 773 101 859
rect 841 773 857 859
rect 1168 773 1184 859
rect 1924 773 1940 859
rect 2245 773 2261 859
rect 3001 773 3017 859
rect 3328 773 3344 859
rect 4084 773 4100 859
rect 1072 520 1088 536
rect 1120 520 1136 536
rect 1024 475 1040 491
rect 1168 475 1184 491
rect 3232 520 3248 536
rect 3280 520 3296 536
rect 3184 475 3200 491
rect 3328 475 3344 491
rect 1600 367 1616 383
rect 2752 367 2768 383
rect 1552 322 1568 338
rect 2800 322 2816 338
<< ppolyres >>
rect 121 766 821 866
rect 1204 766 1904 866
rect 2281 766 2981 866
rect 3364 766 4064 866
<< metal1 >>
rect 0 1068 4320 1134
rect 0 1038 31 1068
rect 767 1038 1441 1068
rect 2129 1038 2191 1068
rect 2927 1038 3601 1068
rect 4289 1038 4320 1068
rect 0 1023 4320 1038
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
rect 1316 1008 3052 1023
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
rect 2240 859 2266 1008
rect 2240 773 2245 859
rect 2261 773 2266 859
rect 2996 947 3001 990
rect 3017 947 3022 990
rect 3047 947 3052 1008
rect 3068 1008 3154 1023
rect 3068 947 3073 1008
rect 3098 947 3103 990
rect 3119 947 3124 990
rect 3149 947 3154 1008
rect 3170 1008 3256 1023
rect 3170 947 3175 1008
rect 3200 947 3205 990
rect 3221 947 3226 990
rect 3251 947 3256 1008
rect 3272 1008 3358 1023
rect 3272 947 3277 1008
rect 3302 947 3307 990
rect 3323 947 3328 990
rect 3353 947 3358 1008
rect 3374 1008 3460 1023
rect 3374 947 3379 1008
rect 3404 947 3409 990
rect 3425 947 3430 990
rect 3455 947 3460 1008
rect 3476 1008 4320 1023
rect 3476 947 3481 1008
rect 3506 947 3511 990
rect 3527 947 3532 990
rect 2996 916 3022 947
rect 3098 916 3124 947
rect 3200 916 3226 947
rect 2996 890 3226 916
rect 3302 921 3328 947
rect 3302 916 3349 921
rect 3404 916 3430 947
rect 3506 916 3532 947
rect 3302 913 3532 916
rect 3302 893 3326 913
rect 3346 893 3532 913
rect 3302 890 3532 893
rect 2996 859 3022 890
rect 2996 773 3001 859
rect 3017 773 3022 859
rect 3323 859 3349 890
rect 3323 773 3328 859
rect 3344 773 3349 859
rect 4079 859 4105 1008
rect 4079 773 4084 859
rect 4100 773 4105 859
rect 4268 922 4294 927
rect 4268 906 4273 922
rect 4289 906 4294 922
rect 2996 755 3022 773
rect 3275 755 3301 760
rect 2194 752 4158 755
rect 2194 732 3278 752
rect 3298 732 4158 752
rect 2194 729 4158 732
rect 2194 647 2220 729
rect 2296 647 2322 729
rect 2398 647 2424 729
rect 2500 647 2526 729
rect 2602 647 2628 729
rect 3275 724 3301 729
rect 3323 702 3349 707
rect 2704 699 3750 702
rect 2704 679 3326 699
rect 3346 679 3750 699
rect 2704 676 3750 679
rect 2704 647 2730 676
rect 2806 647 2832 676
rect 2908 647 2934 676
rect 3010 647 3036 676
rect 3112 647 3138 676
rect 3323 671 3349 676
rect 3418 647 3444 676
rect 3520 647 3546 676
rect 3622 647 3648 676
rect 3724 647 3750 676
rect 3826 647 3852 729
rect 3928 647 3954 729
rect 4030 647 4056 729
rect 4132 647 4158 729
rect 2194 561 2199 647
rect 2215 561 2220 647
rect 2245 561 2250 647
rect 2266 561 2271 647
rect 2296 561 2301 647
rect 2317 561 2322 647
rect 2347 561 2352 647
rect 2368 561 2373 647
rect 2398 561 2403 647
rect 2419 561 2424 647
rect 2449 561 2454 647
rect 2470 561 2475 647
rect 2500 561 2505 647
rect 2521 561 2526 647
rect 2551 561 2556 647
rect 2572 561 2577 647
rect 2602 561 2607 647
rect 2623 561 2628 647
rect 2653 561 2658 647
rect 2674 561 2679 647
rect 2704 561 2709 647
rect 2725 561 2730 647
rect 2755 561 2760 647
rect 2776 561 2781 647
rect 2806 561 2811 647
rect 2827 561 2832 647
rect 2857 561 2862 647
rect 2878 561 2883 647
rect 2908 561 2913 647
rect 2929 561 2934 647
rect 2959 561 2964 647
rect 2980 561 2985 647
rect 3010 561 3015 647
rect 3031 561 3036 647
rect 3061 561 3066 647
rect 3082 561 3087 647
rect 3112 561 3117 647
rect 3133 561 3138 647
rect 3367 561 3372 647
rect 3388 561 3393 647
rect 3418 561 3423 647
rect 3439 561 3444 647
rect 3469 561 3474 647
rect 3490 561 3495 647
rect 3520 561 3525 647
rect 3541 561 3546 647
rect 3571 561 3576 647
rect 3592 561 3597 647
rect 3622 561 3627 647
rect 3643 561 3648 647
rect 3673 561 3678 647
rect 3694 561 3699 647
rect 3724 561 3729 647
rect 3745 561 3750 647
rect 3775 561 3780 647
rect 3796 561 3801 647
rect 3826 561 3831 647
rect 3847 561 3852 647
rect 3877 561 3882 647
rect 3898 561 3903 647
rect 3928 561 3933 647
rect 3949 561 3954 647
rect 3979 561 3984 647
rect 4000 561 4005 647
rect 4030 561 4035 647
rect 4051 561 4056 647
rect 4081 561 4086 647
rect 4102 561 4107 647
rect 4132 561 4137 647
rect 4153 561 4158 647
rect 4183 561 4188 647
rect 4204 561 4209 647
rect 2245 444 2271 561
rect 2347 444 2373 561
rect 2449 444 2475 561
rect 2551 444 2577 561
rect 2653 444 2679 561
rect 2755 444 2781 561
rect 2857 444 2883 561
rect 2959 444 2985 561
rect 3061 444 3087 561
rect 3227 538 3253 546
rect 3227 518 3230 538
rect 3250 518 3253 538
rect 3227 510 3253 518
rect 3275 538 3301 546
rect 3275 518 3278 538
rect 3298 518 3301 538
rect 3275 510 3301 518
rect 3179 493 3205 501
rect 3179 473 3182 493
rect 3202 473 3205 493
rect 3179 465 3205 473
rect 3323 493 3349 501
rect 3323 473 3326 493
rect 3346 473 3349 493
rect 3323 465 3349 473
rect 3367 444 3393 561
rect 3469 444 3495 561
rect 3571 444 3597 561
rect 3673 444 3699 561
rect 3775 444 3801 561
rect 3877 444 3903 561
rect 3979 444 4005 561
rect 4081 444 4107 561
rect 4183 444 4209 561
rect 2245 414 3226 444
rect 2747 385 2773 393
rect 2747 365 2750 385
rect 2770 365 2773 385
rect 2747 357 2773 365
rect 2795 340 2821 348
rect 2795 320 2798 340
rect 2818 320 2821 340
rect 2795 312 2821 320
rect 2894 297 2920 414
rect 2996 297 3022 414
rect 3098 297 3124 414
rect 3200 297 3226 414
rect 3302 414 4209 444
rect 3302 297 3328 414
rect 3404 297 3430 414
rect 3506 297 3532 414
rect 3608 297 3634 414
rect 2843 217 2848 297
rect 2864 217 2869 297
rect 2894 217 2899 297
rect 2915 217 2920 297
rect 2945 217 2950 297
rect 2966 217 2971 297
rect 2996 217 3001 297
rect 3017 217 3022 297
rect 3047 217 3052 297
rect 3068 217 3073 297
rect 3098 217 3103 297
rect 3119 217 3124 297
rect 3149 217 3154 297
rect 3170 217 3175 297
rect 3200 217 3205 297
rect 3221 217 3226 297
rect 3251 217 3256 297
rect 3272 217 3277 297
rect 3302 217 3307 297
rect 3323 217 3328 297
rect 3353 217 3358 297
rect 3374 217 3379 297
rect 3404 217 3409 297
rect 3425 217 3430 297
rect 3455 217 3460 297
rect 3476 217 3481 297
rect 3506 217 3511 297
rect 3527 217 3532 297
rect 3557 217 3562 297
rect 3578 217 3583 297
rect 3608 217 3613 297
rect 3629 217 3634 297
rect 3659 217 3664 297
rect 3680 217 3685 297
rect 2843 126 2869 217
rect 2945 126 2971 217
rect 3047 126 3073 217
rect 3149 126 3175 217
rect 3251 126 3277 217
rect 3353 126 3379 217
rect 3455 126 3481 217
rect 3557 126 3583 217
rect 3659 126 3685 217
rect 4268 126 4294 906
rect 0 48 4320 126
rect 0 18 9 48
rect 4311 18 4320 48
rect 0 0 4320 18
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
rect 3326 893 3346 913
rect 3278 732 3298 752
rect 3326 679 3346 699
rect 3230 536 3250 538
rect 3230 520 3232 536
rect 3232 520 3248 536
rect 3248 520 3250 536
rect 3230 518 3250 520
rect 3278 536 3298 538
rect 3278 520 3280 536
rect 3280 520 3296 536
rect 3296 520 3298 536
rect 3278 518 3298 520
rect 3182 491 3202 493
rect 3182 475 3184 491
rect 3184 475 3200 491
rect 3200 475 3202 491
rect 3182 473 3202 475
rect 3326 491 3346 493
rect 3326 475 3328 491
rect 3328 475 3344 491
rect 3344 475 3346 491
rect 3326 473 3346 475
rect 2750 383 2770 385
rect 2750 367 2752 383
rect 2752 367 2768 383
rect 2768 367 2770 383
rect 2750 365 2770 367
rect 2798 338 2818 340
rect 2798 322 2800 338
rect 2800 322 2816 338
rect 2816 322 2818 338
rect 2798 320 2818 322
<< metal2 >>
rect 1022 984 3298 1004
rect 1022 493 1042 984
rect 1118 942 3250 962
rect 1118 752 1138 942
rect 1022 468 1042 473
rect 1070 538 1090 543
rect 1070 82 1090 518
rect 1118 538 1138 732
rect 1118 513 1138 518
rect 1166 913 3202 920
rect 1186 900 3202 913
rect 1166 699 1186 893
rect 1166 493 1186 679
rect 1166 468 1186 473
rect 1550 340 1570 840
rect 1550 124 1570 320
rect 1598 385 1618 840
rect 3182 493 3202 900
rect 3230 538 3250 942
rect 3230 513 3250 518
rect 3278 752 3298 984
rect 3278 538 3298 732
rect 3278 513 3298 518
rect 3326 913 3346 918
rect 3326 699 3346 893
rect 3182 468 3202 473
rect 3326 493 3346 679
rect 1598 166 1618 365
rect 2750 385 2770 390
rect 2750 166 2770 365
rect 1598 146 2770 166
rect 2798 340 2818 345
rect 2798 124 2818 320
rect 1550 104 2818 124
rect 3326 82 3346 473
rect 1070 62 3346 82
<< metal3 >>
rect 0 546 4320 588
<< labels >>
flabel metal2 1550 104 1570 840 0 FreeSans 80 0 0 0 CKP
port 1 nsew signal input
flabel metal2 1598 146 1618 840 0 FreeSans 80 0 0 0 CKN
port 2 nsew signal input
flabel metal2 3326 62 3346 918 0 FreeSans 80 0 0 0 QP
port 3 nsew signal output
flabel metal2 3278 513 3298 1004 0 FreeSans 80 0 0 0 QN
port 4 nsew signal output
flabel metal1 0 1008 4320 1134 0 FreeSans 80 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 0 4320 126 0 FreeSans 80 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal3 0 546 4320 588 0 FreeSans 80 0 0 0 VBIAS
port 7 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 4320 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
