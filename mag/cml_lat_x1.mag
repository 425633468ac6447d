magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797753785
<< checkpaint >>
rect -2000 -2000 8528 4268
<< nwell >>
rect 0 1512 6528 2206
<< nmos >>
rect 132 875 158 1447
rect 234 875 260 1447
rect 336 875 362 1447
rect 438 875 464 1447
rect 540 875 566 1447
rect 642 875 668 1447
rect 744 875 770 1447
rect 846 875 872 1447
rect 948 875 974 1447
rect 1050 875 1076 1447
rect 1152 875 1178 1447
rect 1254 875 1280 1447
rect 1356 875 1382 1447
rect 1458 875 1484 1447
rect 1560 875 1586 1447
rect 1662 875 1688 1447
rect 1764 875 1790 1447
rect 1866 875 1892 1447
rect 1968 875 1994 1447
rect 2070 875 2096 1447
rect 2172 875 2198 1447
rect 2274 875 2300 1447
rect 2376 875 2402 1447
rect 2478 875 2504 1447
rect 2580 875 2606 1447
rect 2682 875 2708 1447
rect 2784 875 2810 1447
rect 2886 875 2912 1447
rect 3534 875 3560 1447
rect 3636 875 3662 1447
rect 3738 875 3764 1447
rect 3840 875 3866 1447
rect 3942 875 3968 1447
rect 4044 875 4070 1447
rect 4146 875 4172 1447
rect 4248 875 4274 1447
rect 4350 875 4376 1447
rect 4452 875 4478 1447
rect 4554 875 4580 1447
rect 4656 875 4682 1447
rect 4758 875 4784 1447
rect 4860 875 4886 1447
rect 4962 875 4988 1447
rect 5064 875 5090 1447
rect 5166 875 5192 1447
rect 5268 875 5294 1447
rect 5370 875 5396 1447
rect 5472 875 5498 1447
rect 5574 875 5600 1447
rect 5676 875 5702 1447
rect 5778 875 5804 1447
rect 5880 875 5906 1447
rect 5982 875 6008 1447
rect 6084 875 6110 1447
rect 6186 875 6212 1447
rect 6288 875 6314 1447
rect 2894 200 2920 375
rect 2996 200 3022 375
rect 3098 200 3124 375
rect 3200 200 3226 375
rect 3302 200 3328 375
rect 3404 200 3430 375
rect 3506 200 3532 375
rect 3608 200 3634 375
<< pmos >>
rect 4842 1773 4868 2123
rect 4944 1773 4970 2123
rect 5046 1773 5072 2123
rect 5148 1773 5174 2123
rect 5250 1773 5276 2123
rect 5352 1773 5378 2123
rect 5454 1773 5480 2123
rect 5556 1773 5582 2123
<< ndiff >>
rect 64 1433 132 1447
rect 64 889 78 1433
rect 110 889 132 1433
rect 64 875 132 889
rect 158 1433 234 1447
rect 158 889 180 1433
rect 212 889 234 1433
rect 158 875 234 889
rect 260 1433 336 1447
rect 260 889 282 1433
rect 314 889 336 1433
rect 260 875 336 889
rect 362 1433 438 1447
rect 362 889 384 1433
rect 416 889 438 1433
rect 362 875 438 889
rect 464 1433 540 1447
rect 464 889 486 1433
rect 518 889 540 1433
rect 464 875 540 889
rect 566 1433 642 1447
rect 566 889 588 1433
rect 620 889 642 1433
rect 566 875 642 889
rect 668 1433 744 1447
rect 668 889 690 1433
rect 722 889 744 1433
rect 668 875 744 889
rect 770 1433 846 1447
rect 770 889 792 1433
rect 824 889 846 1433
rect 770 875 846 889
rect 872 1433 948 1447
rect 872 889 894 1433
rect 926 889 948 1433
rect 872 875 948 889
rect 974 1433 1050 1447
rect 974 889 996 1433
rect 1028 889 1050 1433
rect 974 875 1050 889
rect 1076 1433 1152 1447
rect 1076 889 1098 1433
rect 1130 889 1152 1433
rect 1076 875 1152 889
rect 1178 1433 1254 1447
rect 1178 889 1200 1433
rect 1232 889 1254 1433
rect 1178 875 1254 889
rect 1280 1433 1356 1447
rect 1280 889 1302 1433
rect 1334 889 1356 1433
rect 1280 875 1356 889
rect 1382 1433 1458 1447
rect 1382 889 1404 1433
rect 1436 889 1458 1433
rect 1382 875 1458 889
rect 1484 1433 1560 1447
rect 1484 889 1506 1433
rect 1538 889 1560 1433
rect 1484 875 1560 889
rect 1586 1433 1662 1447
rect 1586 889 1608 1433
rect 1640 889 1662 1433
rect 1586 875 1662 889
rect 1688 1433 1764 1447
rect 1688 889 1710 1433
rect 1742 889 1764 1433
rect 1688 875 1764 889
rect 1790 1433 1866 1447
rect 1790 889 1812 1433
rect 1844 889 1866 1433
rect 1790 875 1866 889
rect 1892 1433 1968 1447
rect 1892 889 1914 1433
rect 1946 889 1968 1433
rect 1892 875 1968 889
rect 1994 1433 2070 1447
rect 1994 889 2016 1433
rect 2048 889 2070 1433
rect 1994 875 2070 889
rect 2096 1433 2172 1447
rect 2096 889 2118 1433
rect 2150 889 2172 1433
rect 2096 875 2172 889
rect 2198 1433 2274 1447
rect 2198 889 2220 1433
rect 2252 889 2274 1433
rect 2198 875 2274 889
rect 2300 1433 2376 1447
rect 2300 889 2322 1433
rect 2354 889 2376 1433
rect 2300 875 2376 889
rect 2402 1433 2478 1447
rect 2402 889 2424 1433
rect 2456 889 2478 1433
rect 2402 875 2478 889
rect 2504 1433 2580 1447
rect 2504 889 2526 1433
rect 2558 889 2580 1433
rect 2504 875 2580 889
rect 2606 1433 2682 1447
rect 2606 889 2628 1433
rect 2660 889 2682 1433
rect 2606 875 2682 889
rect 2708 1433 2784 1447
rect 2708 889 2730 1433
rect 2762 889 2784 1433
rect 2708 875 2784 889
rect 2810 1433 2886 1447
rect 2810 889 2832 1433
rect 2864 889 2886 1433
rect 2810 875 2886 889
rect 2912 1433 2980 1447
rect 2912 889 2934 1433
rect 2966 889 2980 1433
rect 2912 875 2980 889
rect 3466 1433 3534 1447
rect 3466 889 3480 1433
rect 3512 889 3534 1433
rect 3466 875 3534 889
rect 3560 1433 3636 1447
rect 3560 889 3582 1433
rect 3614 889 3636 1433
rect 3560 875 3636 889
rect 3662 1433 3738 1447
rect 3662 889 3684 1433
rect 3716 889 3738 1433
rect 3662 875 3738 889
rect 3764 1433 3840 1447
rect 3764 889 3786 1433
rect 3818 889 3840 1433
rect 3764 875 3840 889
rect 3866 1433 3942 1447
rect 3866 889 3888 1433
rect 3920 889 3942 1433
rect 3866 875 3942 889
rect 3968 1433 4044 1447
rect 3968 889 3990 1433
rect 4022 889 4044 1433
rect 3968 875 4044 889
rect 4070 1433 4146 1447
rect 4070 889 4092 1433
rect 4124 889 4146 1433
rect 4070 875 4146 889
rect 4172 1433 4248 1447
rect 4172 889 4194 1433
rect 4226 889 4248 1433
rect 4172 875 4248 889
rect 4274 1433 4350 1447
rect 4274 889 4296 1433
rect 4328 889 4350 1433
rect 4274 875 4350 889
rect 4376 1433 4452 1447
rect 4376 889 4398 1433
rect 4430 889 4452 1433
rect 4376 875 4452 889
rect 4478 1433 4554 1447
rect 4478 889 4500 1433
rect 4532 889 4554 1433
rect 4478 875 4554 889
rect 4580 1433 4656 1447
rect 4580 889 4602 1433
rect 4634 889 4656 1433
rect 4580 875 4656 889
rect 4682 1433 4758 1447
rect 4682 889 4704 1433
rect 4736 889 4758 1433
rect 4682 875 4758 889
rect 4784 1433 4860 1447
rect 4784 889 4806 1433
rect 4838 889 4860 1433
rect 4784 875 4860 889
rect 4886 1433 4962 1447
rect 4886 889 4908 1433
rect 4940 889 4962 1433
rect 4886 875 4962 889
rect 4988 1433 5064 1447
rect 4988 889 5010 1433
rect 5042 889 5064 1433
rect 4988 875 5064 889
rect 5090 1433 5166 1447
rect 5090 889 5112 1433
rect 5144 889 5166 1433
rect 5090 875 5166 889
rect 5192 1433 5268 1447
rect 5192 889 5214 1433
rect 5246 889 5268 1433
rect 5192 875 5268 889
rect 5294 1433 5370 1447
rect 5294 889 5316 1433
rect 5348 889 5370 1433
rect 5294 875 5370 889
rect 5396 1433 5472 1447
rect 5396 889 5418 1433
rect 5450 889 5472 1433
rect 5396 875 5472 889
rect 5498 1433 5574 1447
rect 5498 889 5520 1433
rect 5552 889 5574 1433
rect 5498 875 5574 889
rect 5600 1433 5676 1447
rect 5600 889 5622 1433
rect 5654 889 5676 1433
rect 5600 875 5676 889
rect 5702 1433 5778 1447
rect 5702 889 5724 1433
rect 5756 889 5778 1433
rect 5702 875 5778 889
rect 5804 1433 5880 1447
rect 5804 889 5826 1433
rect 5858 889 5880 1433
rect 5804 875 5880 889
rect 5906 1433 5982 1447
rect 5906 889 5928 1433
rect 5960 889 5982 1433
rect 5906 875 5982 889
rect 6008 1433 6084 1447
rect 6008 889 6030 1433
rect 6062 889 6084 1433
rect 6008 875 6084 889
rect 6110 1433 6186 1447
rect 6110 889 6132 1433
rect 6164 889 6186 1433
rect 6110 875 6186 889
rect 6212 1433 6288 1447
rect 6212 889 6234 1433
rect 6266 889 6288 1433
rect 6212 875 6288 889
rect 6314 1433 6382 1447
rect 6314 889 6336 1433
rect 6368 889 6382 1433
rect 6314 875 6382 889
rect 2826 361 2894 375
rect 2826 214 2840 361
rect 2872 214 2894 361
rect 2826 200 2894 214
rect 2920 361 2996 375
rect 2920 288 2942 361
rect 2974 288 2996 361
rect 2920 200 2996 288
rect 3022 361 3098 375
rect 3022 214 3044 361
rect 3076 214 3098 361
rect 3022 200 3098 214
rect 3124 361 3200 375
rect 3124 288 3146 361
rect 3178 288 3200 361
rect 3124 200 3200 288
rect 3226 361 3302 375
rect 3226 214 3248 361
rect 3280 214 3302 361
rect 3226 200 3302 214
rect 3328 361 3404 375
rect 3328 288 3350 361
rect 3382 288 3404 361
rect 3328 200 3404 288
rect 3430 361 3506 375
rect 3430 214 3452 361
rect 3484 214 3506 361
rect 3430 200 3506 214
rect 3532 361 3608 375
rect 3532 288 3554 361
rect 3586 288 3608 361
rect 3532 200 3608 288
rect 3634 361 3702 375
rect 3634 214 3656 361
rect 3688 214 3702 361
rect 3634 200 3702 214
<< pdiff >>
rect 4774 2109 4842 2123
rect 4774 1787 4788 2109
rect 4820 1787 4842 2109
rect 4774 1773 4842 1787
rect 4868 1980 4944 2123
rect 4868 1787 4890 1980
rect 4922 1787 4944 1980
rect 4868 1773 4944 1787
rect 4970 2109 5046 2123
rect 4970 1787 4992 2109
rect 5024 1787 5046 2109
rect 4970 1773 5046 1787
rect 5072 1980 5148 2123
rect 5072 1787 5094 1980
rect 5126 1787 5148 1980
rect 5072 1773 5148 1787
rect 5174 2109 5250 2123
rect 5174 1787 5196 2109
rect 5228 1787 5250 2109
rect 5174 1773 5250 1787
rect 5276 1980 5352 2123
rect 5276 1787 5298 1980
rect 5330 1787 5352 1980
rect 5276 1773 5352 1787
rect 5378 2109 5454 2123
rect 5378 1787 5400 2109
rect 5432 1787 5454 2109
rect 5378 1773 5454 1787
rect 5480 1980 5556 2123
rect 5480 1787 5502 1980
rect 5534 1787 5556 1980
rect 5480 1773 5556 1787
rect 5582 2109 5650 2123
rect 5582 1787 5604 2109
rect 5636 1787 5650 2109
rect 5582 1773 5650 1787
<< ndiffc >>
rect 78 889 110 1433
rect 180 889 212 1433
rect 282 889 314 1433
rect 384 889 416 1433
rect 486 889 518 1433
rect 588 889 620 1433
rect 690 889 722 1433
rect 792 889 824 1433
rect 894 889 926 1433
rect 996 889 1028 1433
rect 1098 889 1130 1433
rect 1200 889 1232 1433
rect 1302 889 1334 1433
rect 1404 889 1436 1433
rect 1506 889 1538 1433
rect 1608 889 1640 1433
rect 1710 889 1742 1433
rect 1812 889 1844 1433
rect 1914 889 1946 1433
rect 2016 889 2048 1433
rect 2118 889 2150 1433
rect 2220 889 2252 1433
rect 2322 889 2354 1433
rect 2424 889 2456 1433
rect 2526 889 2558 1433
rect 2628 889 2660 1433
rect 2730 889 2762 1433
rect 2832 889 2864 1433
rect 2934 889 2966 1433
rect 3480 889 3512 1433
rect 3582 889 3614 1433
rect 3684 889 3716 1433
rect 3786 889 3818 1433
rect 3888 889 3920 1433
rect 3990 889 4022 1433
rect 4092 889 4124 1433
rect 4194 889 4226 1433
rect 4296 889 4328 1433
rect 4398 889 4430 1433
rect 4500 889 4532 1433
rect 4602 889 4634 1433
rect 4704 889 4736 1433
rect 4806 889 4838 1433
rect 4908 889 4940 1433
rect 5010 889 5042 1433
rect 5112 889 5144 1433
rect 5214 889 5246 1433
rect 5316 889 5348 1433
rect 5418 889 5450 1433
rect 5520 889 5552 1433
rect 5622 889 5654 1433
rect 5724 889 5756 1433
rect 5826 889 5858 1433
rect 5928 889 5960 1433
rect 6030 889 6062 1433
rect 6132 889 6164 1433
rect 6234 889 6266 1433
rect 6336 889 6368 1433
rect 2840 214 2872 361
rect 2942 288 2974 361
rect 3044 214 3076 361
rect 3146 288 3178 361
rect 3248 214 3280 361
rect 3350 288 3382 361
rect 3452 214 3484 361
rect 3554 288 3586 361
rect 3656 214 3688 361
<< pdiffc >>
rect 4788 1787 4820 2109
rect 4890 1787 4922 1980
rect 4992 1787 5024 2109
rect 5094 1787 5126 1980
rect 5196 1787 5228 2109
rect 5298 1787 5330 1980
rect 5400 1787 5432 2109
rect 5502 1787 5534 1980
rect 5604 1787 5636 2109
<< nsubdiff >>
rect 48 2136 4654 2150
rect 48 2076 62 2136
rect 4640 2076 4654 2136
rect 5770 2136 6480 2150
rect 48 2062 4654 2076
rect 5770 2076 5784 2136
rect 6466 2076 6480 2136
rect 5770 2062 6480 2076
<< ptapdiff >>
rect 0 36 18 96
rect 6510 36 6528 96
<< nsubdiffcont >>
rect 62 2076 4640 2136
rect 5784 2076 6466 2136
<< ptapdiffcont >>
rect 18 36 6510 96
<< poly >>
rect 4842 2123 4868 2159
rect 4944 2123 4970 2159
rect 5046 2123 5072 2159
rect 5148 2123 5174 2159
rect 5250 2123 5276 2159
rect 5352 2123 5378 2159
rect 5454 2123 5480 2159
rect 5556 2123 5582 2159
rect 1874 1875 1960 1889
rect 1874 1803 1888 1875
rect 1920 1803 1960 1875
rect 1874 1789 1960 1803
rect 2960 1875 3046 1889
rect 2960 1803 3000 1875
rect 3032 1803 3046 1875
rect 2960 1789 3046 1803
rect 3482 1875 3568 1889
rect 3482 1803 3496 1875
rect 3528 1803 3568 1875
rect 3482 1789 3568 1803
rect 4568 1875 4654 1889
rect 4568 1803 4608 1875
rect 4640 1803 4654 1875
rect 4568 1789 4654 1803
rect 4842 1737 4868 1773
rect 4944 1737 4970 1773
rect 5046 1737 5072 1773
rect 5148 1737 5174 1773
rect 5250 1737 5276 1773
rect 5352 1737 5378 1773
rect 5454 1737 5480 1773
rect 5556 1737 5582 1773
rect 5680 1737 5740 1751
rect 4842 1705 5694 1737
rect 5726 1705 5740 1737
rect 5680 1691 5740 1705
rect 132 1447 158 1483
rect 234 1447 260 1483
rect 336 1447 362 1483
rect 438 1447 464 1483
rect 540 1447 566 1483
rect 642 1447 668 1483
rect 744 1447 770 1483
rect 846 1447 872 1483
rect 948 1447 974 1483
rect 1050 1447 1076 1483
rect 1152 1447 1178 1483
rect 1254 1447 1280 1483
rect 1356 1447 1382 1483
rect 1458 1447 1484 1483
rect 1560 1447 1586 1483
rect 1662 1447 1688 1483
rect 1764 1447 1790 1483
rect 1866 1447 1892 1483
rect 1968 1447 1994 1483
rect 2070 1447 2096 1483
rect 2172 1447 2198 1483
rect 2274 1447 2300 1483
rect 2376 1447 2402 1483
rect 2478 1447 2504 1483
rect 2580 1447 2606 1483
rect 2682 1447 2708 1483
rect 2784 1447 2810 1483
rect 2886 1447 2912 1483
rect 3534 1447 3560 1483
rect 3636 1447 3662 1483
rect 3738 1447 3764 1483
rect 3840 1447 3866 1483
rect 3942 1447 3968 1483
rect 4044 1447 4070 1483
rect 4146 1447 4172 1483
rect 4248 1447 4274 1483
rect 4350 1447 4376 1483
rect 4452 1447 4478 1483
rect 4554 1447 4580 1483
rect 4656 1447 4682 1483
rect 4758 1447 4784 1483
rect 4860 1447 4886 1483
rect 4962 1447 4988 1483
rect 5064 1447 5090 1483
rect 5166 1447 5192 1483
rect 5268 1447 5294 1483
rect 5370 1447 5396 1483
rect 5472 1447 5498 1483
rect 5574 1447 5600 1483
rect 5676 1447 5702 1483
rect 5778 1447 5804 1483
rect 5880 1447 5906 1483
rect 5982 1447 6008 1483
rect 6084 1447 6110 1483
rect 6186 1447 6212 1483
rect 6288 1447 6314 1483
rect 132 749 158 875
rect 234 749 260 875
rect 336 749 362 875
rect 438 749 464 875
rect 540 749 566 875
rect 642 749 668 875
rect 744 749 770 875
rect 846 749 872 875
rect 948 749 974 875
rect 1050 749 1076 875
rect 1152 749 1178 875
rect 1254 749 1280 875
rect 1356 749 1382 875
rect 1458 749 1484 875
rect 1560 839 1586 875
rect 1662 839 1688 875
rect 1764 839 1790 875
rect 1866 839 1892 875
rect 1968 839 1994 875
rect 2070 839 2096 875
rect 2172 839 2198 875
rect 2274 839 2300 875
rect 2376 839 2402 875
rect 2478 839 2504 875
rect 2580 839 2606 875
rect 2682 839 2708 875
rect 2784 839 2810 875
rect 2886 839 2912 875
rect 3186 839 3246 853
rect 1560 807 3200 839
rect 3232 807 3246 839
rect 3186 793 3246 807
rect 3282 839 3342 853
rect 3534 839 3560 875
rect 3636 839 3662 875
rect 3738 839 3764 875
rect 3840 839 3866 875
rect 3942 839 3968 875
rect 4044 839 4070 875
rect 4146 839 4172 875
rect 4248 839 4274 875
rect 4350 839 4376 875
rect 4452 839 4478 875
rect 4554 839 4580 875
rect 4656 839 4682 875
rect 4758 839 4784 875
rect 4860 839 4886 875
rect 3282 807 3296 839
rect 3328 807 4886 839
rect 3282 793 3342 807
rect 3090 749 3150 763
rect 132 717 3104 749
rect 3136 717 3150 749
rect 3090 703 3150 717
rect 3378 749 3438 763
rect 4962 749 4988 875
rect 5064 749 5090 875
rect 5166 749 5192 875
rect 5268 749 5294 875
rect 5370 749 5396 875
rect 5472 749 5498 875
rect 5574 749 5600 875
rect 5676 749 5702 875
rect 5778 749 5804 875
rect 5880 749 5906 875
rect 5982 749 6008 875
rect 6084 749 6110 875
rect 6186 749 6212 875
rect 6288 749 6314 875
rect 3378 717 3392 749
rect 3424 717 6314 749
rect 3378 703 3438 717
rect 3858 533 3918 547
rect 2894 501 3872 533
rect 3904 501 3918 533
rect 2894 375 2920 501
rect 2996 375 3022 501
rect 3098 375 3124 501
rect 3200 375 3226 501
rect 3858 487 3918 501
rect 3762 443 3822 457
rect 3302 411 3776 443
rect 3808 411 3822 443
rect 3302 375 3328 411
rect 3404 375 3430 411
rect 3506 375 3532 411
rect 3608 375 3634 411
rect 3762 397 3822 411
rect 2894 164 2920 200
rect 2996 164 3022 200
rect 3098 164 3124 200
rect 3200 164 3226 200
rect 3302 164 3328 200
rect 3404 164 3430 200
rect 3506 164 3532 200
rect 3608 164 3634 200
<< polycont >>
rect 1888 1803 1920 1875
rect 3000 1803 3032 1875
rect 3496 1803 3528 1875
rect 4608 1803 4640 1875
rect 5694 1705 5726 1737
rect 3200 807 3232 839
rect 3296 807 3328 839
rect 3104 717 3136 749
rect 3392 717 3424 749
rect 3872 501 3904 533
rect 3776 411 3808 443
<< ppolyres >>
rect 1960 1789 2960 1889
rect 3568 1789 4568 1889
<< metal1 >>
rect 0 2136 6528 2268
rect 0 2076 62 2136
rect 4640 2109 5784 2136
rect 4640 2076 4788 2109
rect 0 2016 4788 2076
rect 1878 1875 1930 2016
rect 4598 1875 4650 2016
rect 1878 1803 1888 1875
rect 1920 1803 1930 1875
rect 2990 1803 3000 1875
rect 3032 1803 3042 1875
rect 2990 1649 3042 1803
rect 3486 1803 3496 1875
rect 3528 1803 3538 1875
rect 4598 1803 4608 1875
rect 4640 1803 4650 1875
rect 3382 1751 3434 1761
rect 3486 1751 3538 1803
rect 4778 1787 4788 2016
rect 4820 2016 4992 2109
rect 4820 1787 4830 2016
rect 4880 1787 4890 1980
rect 4922 1787 4932 1980
rect 4982 1787 4992 2016
rect 5024 2016 5196 2109
rect 5024 1787 5034 2016
rect 5084 1787 5094 1980
rect 5126 1787 5136 1980
rect 5186 1787 5196 2016
rect 5228 2016 5400 2109
rect 5228 1787 5238 2016
rect 5288 1787 5298 1980
rect 5330 1787 5340 1980
rect 5390 1787 5400 2016
rect 5432 2016 5604 2109
rect 5432 1787 5442 2016
rect 5492 1787 5502 1980
rect 5534 1787 5544 1980
rect 5594 1787 5604 2016
rect 5636 2076 5784 2109
rect 6466 2076 6528 2136
rect 5636 2016 6528 2076
rect 5636 1787 5646 2016
rect 4880 1751 4932 1787
rect 5084 1751 5136 1787
rect 3382 1745 5136 1751
rect 3382 1705 3388 1745
rect 3428 1705 5136 1745
rect 3382 1699 5136 1705
rect 3382 1689 3434 1699
rect 3286 1649 3338 1659
rect 5288 1649 5340 1787
rect 5492 1649 5544 1787
rect 5684 1737 6476 1747
rect 5684 1705 5694 1737
rect 5726 1705 6476 1737
rect 5684 1695 6476 1705
rect 170 1643 6276 1649
rect 170 1603 3292 1643
rect 3332 1603 6276 1643
rect 170 1597 6276 1603
rect 170 1433 222 1597
rect 374 1433 426 1597
rect 578 1433 630 1597
rect 782 1433 834 1597
rect 986 1433 1038 1597
rect 1190 1433 1242 1597
rect 1394 1433 1446 1597
rect 3286 1587 3338 1597
rect 3382 1543 3434 1553
rect 1598 1537 4848 1543
rect 1598 1497 3388 1537
rect 3428 1497 4848 1537
rect 1598 1491 4848 1497
rect 1598 1433 1650 1491
rect 1802 1433 1854 1491
rect 2006 1433 2058 1491
rect 2210 1433 2262 1491
rect 2414 1433 2466 1491
rect 2618 1433 2670 1491
rect 2822 1433 2874 1491
rect 3382 1481 3434 1491
rect 3572 1433 3624 1491
rect 3776 1433 3828 1491
rect 3980 1433 4032 1491
rect 4184 1433 4236 1491
rect 4388 1433 4440 1491
rect 4592 1433 4644 1491
rect 4796 1433 4848 1491
rect 5000 1433 5052 1597
rect 5204 1433 5256 1597
rect 5408 1433 5460 1597
rect 5612 1433 5664 1597
rect 5816 1433 5868 1597
rect 6020 1433 6072 1597
rect 6224 1433 6276 1597
rect 68 889 78 1433
rect 110 889 120 1433
rect 170 889 180 1433
rect 212 889 222 1433
rect 272 889 282 1433
rect 314 889 324 1433
rect 374 889 384 1433
rect 416 889 426 1433
rect 476 889 486 1433
rect 518 889 528 1433
rect 578 889 588 1433
rect 620 889 630 1433
rect 680 889 690 1433
rect 722 889 732 1433
rect 782 889 792 1433
rect 824 889 834 1433
rect 884 889 894 1433
rect 926 889 936 1433
rect 986 889 996 1433
rect 1028 889 1038 1433
rect 1088 889 1098 1433
rect 1130 889 1140 1433
rect 1190 889 1200 1433
rect 1232 889 1242 1433
rect 1292 889 1302 1433
rect 1334 889 1344 1433
rect 1394 889 1404 1433
rect 1436 889 1446 1433
rect 1496 889 1506 1433
rect 1538 889 1548 1433
rect 1598 889 1608 1433
rect 1640 889 1650 1433
rect 1700 889 1710 1433
rect 1742 889 1752 1433
rect 1802 889 1812 1433
rect 1844 889 1854 1433
rect 1904 889 1914 1433
rect 1946 889 1956 1433
rect 2006 889 2016 1433
rect 2048 889 2058 1433
rect 2108 889 2118 1433
rect 2150 889 2160 1433
rect 2210 889 2220 1433
rect 2252 889 2262 1433
rect 2312 889 2322 1433
rect 2354 889 2364 1433
rect 2414 889 2424 1433
rect 2456 889 2466 1433
rect 2516 889 2526 1433
rect 2558 889 2568 1433
rect 2618 889 2628 1433
rect 2660 889 2670 1433
rect 2720 889 2730 1433
rect 2762 889 2772 1433
rect 2822 889 2832 1433
rect 2864 889 2874 1433
rect 2924 889 2934 1433
rect 2966 889 2976 1433
rect 68 655 120 889
rect 272 655 324 889
rect 476 655 528 889
rect 680 655 732 889
rect 884 655 936 889
rect 1088 655 1140 889
rect 1292 655 1344 889
rect 1496 655 1548 889
rect 1700 655 1752 889
rect 1904 655 1956 889
rect 2108 655 2160 889
rect 2312 655 2364 889
rect 2516 655 2568 889
rect 2720 655 2772 889
rect 2924 655 2976 889
rect 3470 889 3480 1433
rect 3512 889 3522 1433
rect 3572 889 3582 1433
rect 3614 889 3624 1433
rect 3674 889 3684 1433
rect 3716 889 3726 1433
rect 3776 889 3786 1433
rect 3818 889 3828 1433
rect 3878 889 3888 1433
rect 3920 889 3930 1433
rect 3980 889 3990 1433
rect 4022 889 4032 1433
rect 4082 889 4092 1433
rect 4124 889 4134 1433
rect 4184 889 4194 1433
rect 4226 889 4236 1433
rect 4286 889 4296 1433
rect 4328 889 4338 1433
rect 4388 889 4398 1433
rect 4430 889 4440 1433
rect 4490 889 4500 1433
rect 4532 889 4542 1433
rect 4592 889 4602 1433
rect 4634 889 4644 1433
rect 4694 889 4704 1433
rect 4736 889 4746 1433
rect 4796 889 4806 1433
rect 4838 889 4848 1433
rect 4898 889 4908 1433
rect 4940 889 4950 1433
rect 5000 889 5010 1433
rect 5042 889 5052 1433
rect 5102 889 5112 1433
rect 5144 889 5154 1433
rect 5204 889 5214 1433
rect 5246 889 5256 1433
rect 5306 889 5316 1433
rect 5348 889 5358 1433
rect 5408 889 5418 1433
rect 5450 889 5460 1433
rect 5510 889 5520 1433
rect 5552 889 5562 1433
rect 5612 889 5622 1433
rect 5654 889 5664 1433
rect 5714 889 5724 1433
rect 5756 889 5766 1433
rect 5816 889 5826 1433
rect 5858 889 5868 1433
rect 5918 889 5928 1433
rect 5960 889 5970 1433
rect 6020 889 6030 1433
rect 6062 889 6072 1433
rect 6122 889 6132 1433
rect 6164 889 6174 1433
rect 6224 889 6234 1433
rect 6266 889 6276 1433
rect 6326 889 6336 1433
rect 6368 889 6378 1433
rect 3190 843 3242 859
rect 3190 803 3196 843
rect 3236 803 3242 843
rect 3190 787 3242 803
rect 3286 843 3338 859
rect 3286 803 3292 843
rect 3332 803 3338 843
rect 3286 787 3338 803
rect 3094 753 3146 769
rect 3094 713 3100 753
rect 3140 713 3146 753
rect 3094 697 3146 713
rect 3382 753 3434 769
rect 3382 713 3388 753
rect 3428 713 3434 753
rect 3382 697 3434 713
rect 3470 655 3522 889
rect 3674 655 3726 889
rect 3878 655 3930 889
rect 4082 655 4134 889
rect 4286 655 4338 889
rect 4490 655 4542 889
rect 4694 655 4746 889
rect 4898 655 4950 889
rect 5102 655 5154 889
rect 5306 655 5358 889
rect 5510 655 5562 889
rect 5714 655 5766 889
rect 5918 655 5970 889
rect 6122 655 6174 889
rect 6326 655 6378 889
rect 68 595 3188 655
rect 2932 361 2984 595
rect 3136 361 3188 595
rect 3340 595 6378 655
rect 3340 361 3392 595
rect 3544 361 3596 595
rect 3862 537 3914 553
rect 3862 497 3868 537
rect 3908 497 3914 537
rect 3862 481 3914 497
rect 3766 447 3818 463
rect 3766 407 3772 447
rect 3812 407 3818 447
rect 3766 391 3818 407
rect 2830 252 2840 361
rect 0 214 2840 252
rect 2872 252 2882 361
rect 2932 288 2942 361
rect 2974 288 2984 361
rect 3034 252 3044 361
rect 2872 214 3044 252
rect 3076 252 3086 361
rect 3136 288 3146 361
rect 3178 288 3188 361
rect 3238 252 3248 361
rect 3076 214 3248 252
rect 3280 252 3290 361
rect 3340 288 3350 361
rect 3382 288 3392 361
rect 3442 252 3452 361
rect 3280 214 3452 252
rect 3484 252 3494 361
rect 3544 288 3554 361
rect 3586 288 3596 361
rect 3646 252 3656 361
rect 3484 214 3656 252
rect 3688 252 3698 361
rect 6424 252 6476 1695
rect 3688 214 6528 252
rect 0 96 6528 214
rect 0 36 18 96
rect 6510 36 6528 96
rect 0 0 6528 36
<< via1 >>
rect 3388 1705 3428 1745
rect 3292 1603 3332 1643
rect 3388 1497 3428 1537
rect 3196 839 3236 843
rect 3196 807 3200 839
rect 3200 807 3232 839
rect 3232 807 3236 839
rect 3196 803 3236 807
rect 3292 839 3332 843
rect 3292 807 3296 839
rect 3296 807 3328 839
rect 3328 807 3332 839
rect 3292 803 3332 807
rect 3100 749 3140 753
rect 3100 717 3104 749
rect 3104 717 3136 749
rect 3136 717 3140 749
rect 3100 713 3140 717
rect 3388 749 3428 753
rect 3388 717 3392 749
rect 3392 717 3424 749
rect 3424 717 3428 749
rect 3388 713 3428 717
rect 3868 533 3908 537
rect 3868 501 3872 533
rect 3872 501 3904 533
rect 3904 501 3908 533
rect 3868 497 3908 501
rect 3772 443 3812 447
rect 3772 411 3776 443
rect 3776 411 3808 443
rect 3808 411 3812 443
rect 3772 407 3812 411
<< metal2 >>
rect 3100 753 3140 1980
rect 3196 843 3236 1980
rect 3196 787 3236 803
rect 3292 1643 3332 1980
rect 3292 843 3332 1603
rect 3292 787 3332 803
rect 3388 1745 3428 1980
rect 3388 1537 3428 1705
rect 3100 697 3140 713
rect 3388 753 3428 1497
rect 3388 697 3428 713
rect 3772 447 3812 1980
rect 3868 537 3908 1980
rect 3868 481 3908 497
rect 3772 391 3812 407
<< metal3 >>
rect 0 1092 6528 1176
<< labels >>
flabel metal2 3100 697 3140 1980 0 FreeSans 160 0 0 0 DP
port 1 nsew signal input
flabel metal2 3196 787 3236 1980 0 FreeSans 160 0 0 0 DN
port 2 nsew signal input
flabel metal2 3868 481 3908 1980 0 FreeSans 160 0 0 0 CKP
port 3 nsew signal input
flabel metal2 3772 391 3812 1980 0 FreeSans 160 0 0 0 CKN
port 4 nsew signal input
flabel metal2 3388 697 3428 1980 0 FreeSans 160 0 0 0 QP
port 5 nsew signal output
flabel metal2 3292 787 3332 1980 0 FreeSans 160 0 0 0 QN
port 6 nsew signal output
flabel metal1 0 2016 6528 2268 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 0 6528 252 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal3 0 1092 6528 1176 0 FreeSans 160 0 0 0 VBIAS
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 6528 2268
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
