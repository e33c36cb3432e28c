magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797777178
<< nwell >>
rect -48 588 3216 1308
<< nmos >>
rect 188 296 214 380
rect 319 296 345 380
rect 561 296 587 380
rect 692 296 718 380
rect 794 240 820 380
rect 925 240 951 380
rect 1167 296 1193 380
rect 1298 296 1324 380
rect 1400 296 1426 380
rect 1633 296 1659 380
rect 1793 296 1819 380
rect 2093 252 2119 380
rect 2195 252 2221 380
rect 2535 232 2561 380
rect 2637 252 2663 380
rect 2908 232 2934 380
<< pmos >>
rect 188 784 214 912
rect 319 784 345 868
rect 561 784 587 868
rect 692 784 718 868
rect 794 784 820 984
rect 925 784 951 984
rect 1167 784 1193 868
rect 1298 784 1324 868
rect 1400 784 1426 868
rect 1633 784 1659 868
rect 1793 784 1819 868
rect 2093 784 2119 984
rect 2195 784 2221 984
rect 2535 784 2561 1008
rect 2637 784 2663 984
rect 2908 784 2934 1008
<< ndiff >>
rect 120 352 188 380
rect 120 320 134 352
rect 166 320 188 352
rect 120 296 188 320
rect 214 352 319 380
rect 214 320 265 352
rect 297 320 319 352
rect 214 296 319 320
rect 345 352 413 380
rect 345 320 367 352
rect 399 320 413 352
rect 345 296 413 320
rect 493 352 561 380
rect 493 320 507 352
rect 539 320 561 352
rect 493 296 561 320
rect 587 352 692 380
rect 587 320 638 352
rect 670 320 692 352
rect 587 296 692 320
rect 718 352 794 380
rect 718 320 740 352
rect 772 320 794 352
rect 718 296 794 320
rect 748 240 794 296
rect 820 352 925 380
rect 820 320 842 352
rect 874 320 925 352
rect 820 240 925 320
rect 951 352 1019 380
rect 951 320 973 352
rect 1005 320 1019 352
rect 951 240 1019 320
rect 1099 352 1167 380
rect 1099 320 1113 352
rect 1145 320 1167 352
rect 1099 296 1167 320
rect 1193 352 1298 380
rect 1193 320 1215 352
rect 1247 320 1298 352
rect 1193 296 1298 320
rect 1324 296 1400 380
rect 1426 352 1633 380
rect 1426 320 1514 352
rect 1546 320 1633 352
rect 1426 296 1633 320
rect 1659 296 1793 380
rect 1819 352 1916 380
rect 1819 320 1870 352
rect 1902 320 1916 352
rect 1819 296 1916 320
rect 1996 352 2093 380
rect 1996 320 2010 352
rect 2042 320 2093 352
rect 1996 252 2093 320
rect 2119 352 2195 380
rect 2119 320 2141 352
rect 2173 320 2195 352
rect 2119 252 2195 320
rect 2221 352 2318 380
rect 2221 320 2272 352
rect 2304 320 2318 352
rect 2221 252 2318 320
rect 2438 352 2535 380
rect 2438 320 2452 352
rect 2484 320 2535 352
rect 2438 284 2535 320
rect 2438 252 2452 284
rect 2484 252 2535 284
rect 2438 232 2535 252
rect 2561 352 2637 380
rect 2561 320 2583 352
rect 2615 320 2637 352
rect 2561 252 2637 320
rect 2663 352 2760 380
rect 2663 320 2714 352
rect 2746 320 2760 352
rect 2663 252 2760 320
rect 2840 352 2908 380
rect 2840 320 2854 352
rect 2886 320 2908 352
rect 2840 284 2908 320
rect 2840 252 2854 284
rect 2886 252 2908 284
rect 2561 232 2607 252
rect 2840 232 2908 252
rect 2934 352 3031 380
rect 2934 320 2985 352
rect 3017 320 3031 352
rect 2934 284 3031 320
rect 2934 252 2985 284
rect 3017 252 3031 284
rect 2934 232 3031 252
<< pdiff >>
rect 120 844 188 912
rect 120 812 134 844
rect 166 812 188 844
rect 120 784 188 812
rect 214 868 260 912
rect 748 868 794 984
rect 214 844 319 868
rect 214 812 265 844
rect 297 812 319 844
rect 214 784 319 812
rect 345 844 413 868
rect 345 812 367 844
rect 399 812 413 844
rect 345 784 413 812
rect 493 844 561 868
rect 493 812 507 844
rect 539 812 561 844
rect 493 784 561 812
rect 587 844 692 868
rect 587 812 638 844
rect 670 812 692 844
rect 587 784 692 812
rect 718 844 794 868
rect 718 812 740 844
rect 772 812 794 844
rect 718 784 794 812
rect 820 912 925 984
rect 820 880 842 912
rect 874 880 925 912
rect 820 844 925 880
rect 820 812 842 844
rect 874 812 925 844
rect 820 784 925 812
rect 951 912 1019 984
rect 951 880 973 912
rect 1005 880 1019 912
rect 951 844 1019 880
rect 1996 912 2093 984
rect 1996 880 2010 912
rect 2042 880 2093 912
rect 951 812 973 844
rect 1005 812 1019 844
rect 951 784 1019 812
rect 1099 844 1167 868
rect 1099 812 1113 844
rect 1145 812 1167 844
rect 1099 784 1167 812
rect 1193 844 1298 868
rect 1193 812 1215 844
rect 1247 812 1298 844
rect 1193 784 1298 812
rect 1324 844 1400 868
rect 1324 812 1346 844
rect 1378 812 1400 844
rect 1324 784 1400 812
rect 1426 844 1523 868
rect 1426 812 1477 844
rect 1509 812 1523 844
rect 1426 784 1523 812
rect 1565 844 1633 868
rect 1565 812 1579 844
rect 1611 812 1633 844
rect 1565 784 1633 812
rect 1659 844 1793 868
rect 1659 812 1710 844
rect 1742 812 1793 844
rect 1659 784 1793 812
rect 1819 844 1916 868
rect 1819 812 1870 844
rect 1902 812 1916 844
rect 1819 784 1916 812
rect 1996 844 2093 880
rect 1996 812 2010 844
rect 2042 812 2093 844
rect 1996 784 2093 812
rect 2119 912 2195 984
rect 2119 880 2141 912
rect 2173 880 2195 912
rect 2119 844 2195 880
rect 2119 812 2141 844
rect 2173 812 2195 844
rect 2119 784 2195 812
rect 2221 912 2318 984
rect 2221 880 2272 912
rect 2304 880 2318 912
rect 2221 844 2318 880
rect 2221 812 2272 844
rect 2304 812 2318 844
rect 2221 784 2318 812
rect 2438 980 2535 1008
rect 2438 948 2452 980
rect 2484 948 2535 980
rect 2438 912 2535 948
rect 2438 880 2452 912
rect 2484 880 2535 912
rect 2438 844 2535 880
rect 2438 812 2452 844
rect 2484 812 2535 844
rect 2438 784 2535 812
rect 2561 984 2607 1008
rect 2561 912 2637 984
rect 2561 880 2583 912
rect 2615 880 2637 912
rect 2561 844 2637 880
rect 2561 812 2583 844
rect 2615 812 2637 844
rect 2561 784 2637 812
rect 2663 912 2760 984
rect 2663 880 2714 912
rect 2746 880 2760 912
rect 2663 844 2760 880
rect 2663 812 2714 844
rect 2746 812 2760 844
rect 2663 784 2760 812
rect 2840 980 2908 1008
rect 2840 948 2854 980
rect 2886 948 2908 980
rect 2840 912 2908 948
rect 2840 880 2854 912
rect 2886 880 2908 912
rect 2840 844 2908 880
rect 2840 812 2854 844
rect 2886 812 2908 844
rect 2840 784 2908 812
rect 2934 980 3031 1008
rect 2934 948 2985 980
rect 3017 948 3031 980
rect 2934 912 3031 948
rect 2934 880 2985 912
rect 3017 880 3031 912
rect 2934 844 3031 880
rect 2934 812 2985 844
rect 3017 812 3031 844
rect 2934 784 3031 812
<< ndiffc >>
rect 134 320 166 352
rect 265 320 297 352
rect 367 320 399 352
rect 507 320 539 352
rect 638 320 670 352
rect 740 320 772 352
rect 842 320 874 352
rect 973 320 1005 352
rect 1113 320 1145 352
rect 1215 320 1247 352
rect 1514 320 1546 352
rect 1870 320 1902 352
rect 2010 320 2042 352
rect 2141 320 2173 352
rect 2272 320 2304 352
rect 2452 320 2484 352
rect 2452 252 2484 284
rect 2583 320 2615 352
rect 2714 320 2746 352
rect 2854 320 2886 352
rect 2854 252 2886 284
rect 2985 320 3017 352
rect 2985 252 3017 284
<< pdiffc >>
rect 134 812 166 844
rect 265 812 297 844
rect 367 812 399 844
rect 507 812 539 844
rect 638 812 670 844
rect 740 812 772 844
rect 842 880 874 912
rect 842 812 874 844
rect 973 880 1005 912
rect 2010 880 2042 912
rect 973 812 1005 844
rect 1113 812 1145 844
rect 1215 812 1247 844
rect 1346 812 1378 844
rect 1477 812 1509 844
rect 1579 812 1611 844
rect 1710 812 1742 844
rect 1870 812 1902 844
rect 2010 812 2042 844
rect 2141 880 2173 912
rect 2141 812 2173 844
rect 2272 880 2304 912
rect 2272 812 2304 844
rect 2452 948 2484 980
rect 2452 880 2484 912
rect 2452 812 2484 844
rect 2583 880 2615 912
rect 2583 812 2615 844
rect 2714 880 2746 912
rect 2714 812 2746 844
rect 2854 948 2886 980
rect 2854 880 2886 912
rect 2854 812 2886 844
rect 2985 948 3017 980
rect 2985 880 3017 912
rect 2985 812 3017 844
<< psubdiff >>
rect 0 480 3168 540
rect 0 64 30 480
rect 3138 64 3168 480
rect 0 50 3168 64
rect 0 18 18 50
rect 50 18 86 50
rect 118 18 154 50
rect 186 18 222 50
rect 254 18 290 50
rect 322 18 358 50
rect 390 18 426 50
rect 458 18 494 50
rect 526 18 562 50
rect 594 18 630 50
rect 662 18 698 50
rect 730 18 766 50
rect 798 18 834 50
rect 866 18 902 50
rect 934 18 970 50
rect 1002 18 1038 50
rect 1070 18 1106 50
rect 1138 18 1174 50
rect 1206 18 1242 50
rect 1274 18 1310 50
rect 1342 18 1378 50
rect 1410 18 1446 50
rect 1478 18 1514 50
rect 1546 18 1582 50
rect 1614 18 1650 50
rect 1682 18 1718 50
rect 1750 18 1786 50
rect 1818 18 1854 50
rect 1886 18 1922 50
rect 1954 18 1990 50
rect 2022 18 2058 50
rect 2090 18 2126 50
rect 2158 18 2194 50
rect 2226 18 2262 50
rect 2294 18 2330 50
rect 2362 18 2398 50
rect 2430 18 2466 50
rect 2498 18 2534 50
rect 2566 18 2602 50
rect 2634 18 2670 50
rect 2702 18 2738 50
rect 2770 18 2806 50
rect 2838 18 2874 50
rect 2906 18 2942 50
rect 2974 18 3010 50
rect 3042 18 3118 50
rect 3150 18 3168 50
rect 0 0 3168 18
<< nsubdiff >>
rect 0 1242 3168 1260
rect 0 1210 18 1242
rect 50 1210 86 1242
rect 118 1210 154 1242
rect 186 1210 222 1242
rect 254 1210 290 1242
rect 322 1210 358 1242
rect 390 1210 426 1242
rect 458 1210 494 1242
rect 526 1210 562 1242
rect 594 1210 630 1242
rect 662 1210 698 1242
rect 730 1210 766 1242
rect 798 1210 834 1242
rect 866 1210 902 1242
rect 934 1210 970 1242
rect 1002 1210 1038 1242
rect 1070 1210 1106 1242
rect 1138 1210 1174 1242
rect 1206 1210 1242 1242
rect 1274 1210 1310 1242
rect 1342 1210 1378 1242
rect 1410 1210 1446 1242
rect 1478 1210 1514 1242
rect 1546 1210 1582 1242
rect 1614 1210 1650 1242
rect 1682 1210 1718 1242
rect 1750 1210 1786 1242
rect 1818 1210 1854 1242
rect 1886 1210 1922 1242
rect 1954 1210 1990 1242
rect 2022 1210 2058 1242
rect 2090 1210 2126 1242
rect 2158 1210 2194 1242
rect 2226 1210 2262 1242
rect 2294 1210 2330 1242
rect 2362 1210 2398 1242
rect 2430 1210 2466 1242
rect 2498 1210 2534 1242
rect 2566 1210 2602 1242
rect 2634 1210 2670 1242
rect 2702 1210 2738 1242
rect 2770 1210 2806 1242
rect 2838 1210 2874 1242
rect 2906 1210 2942 1242
rect 2974 1210 3010 1242
rect 3042 1210 3118 1242
rect 3150 1210 3168 1242
rect 0 1196 3168 1210
rect 0 696 30 1196
rect 3138 696 3168 1196
rect 0 636 3168 696
<< psubdiffcont >>
rect 18 18 50 50
rect 86 18 118 50
rect 154 18 186 50
rect 222 18 254 50
rect 290 18 322 50
rect 358 18 390 50
rect 426 18 458 50
rect 494 18 526 50
rect 562 18 594 50
rect 630 18 662 50
rect 698 18 730 50
rect 766 18 798 50
rect 834 18 866 50
rect 902 18 934 50
rect 970 18 1002 50
rect 1038 18 1070 50
rect 1106 18 1138 50
rect 1174 18 1206 50
rect 1242 18 1274 50
rect 1310 18 1342 50
rect 1378 18 1410 50
rect 1446 18 1478 50
rect 1514 18 1546 50
rect 1582 18 1614 50
rect 1650 18 1682 50
rect 1718 18 1750 50
rect 1786 18 1818 50
rect 1854 18 1886 50
rect 1922 18 1954 50
rect 1990 18 2022 50
rect 2058 18 2090 50
rect 2126 18 2158 50
rect 2194 18 2226 50
rect 2262 18 2294 50
rect 2330 18 2362 50
rect 2398 18 2430 50
rect 2466 18 2498 50
rect 2534 18 2566 50
rect 2602 18 2634 50
rect 2670 18 2702 50
rect 2738 18 2770 50
rect 2806 18 2838 50
rect 2874 18 2906 50
rect 2942 18 2974 50
rect 3010 18 3042 50
rect 3118 18 3150 50
<< nsubdiffcont >>
rect 18 1210 50 1242
rect 86 1210 118 1242
rect 154 1210 186 1242
rect 222 1210 254 1242
rect 290 1210 322 1242
rect 358 1210 390 1242
rect 426 1210 458 1242
rect 494 1210 526 1242
rect 562 1210 594 1242
rect 630 1210 662 1242
rect 698 1210 730 1242
rect 766 1210 798 1242
rect 834 1210 866 1242
rect 902 1210 934 1242
rect 970 1210 1002 1242
rect 1038 1210 1070 1242
rect 1106 1210 1138 1242
rect 1174 1210 1206 1242
rect 1242 1210 1274 1242
rect 1310 1210 1342 1242
rect 1378 1210 1410 1242
rect 1446 1210 1478 1242
rect 1514 1210 1546 1242
rect 1582 1210 1614 1242
rect 1650 1210 1682 1242
rect 1718 1210 1750 1242
rect 1786 1210 1818 1242
rect 1854 1210 1886 1242
rect 1922 1210 1954 1242
rect 1990 1210 2022 1242
rect 2058 1210 2090 1242
rect 2126 1210 2158 1242
rect 2194 1210 2226 1242
rect 2262 1210 2294 1242
rect 2330 1210 2362 1242
rect 2398 1210 2430 1242
rect 2466 1210 2498 1242
rect 2534 1210 2566 1242
rect 2602 1210 2634 1242
rect 2670 1210 2702 1242
rect 2738 1210 2770 1242
rect 2806 1210 2838 1242
rect 2874 1210 2906 1242
rect 2942 1210 2974 1242
rect 3010 1210 3042 1242
rect 3118 1210 3150 1242
<< poly >>
rect 1996 1164 2056 1178
rect 1996 1158 2010 1164
rect 319 1132 2010 1158
rect 2042 1132 2056 1164
rect 188 912 214 948
rect 319 868 345 1132
rect 561 868 587 904
rect 692 868 718 1132
rect 1996 1118 2056 1132
rect 794 1068 2318 1082
rect 794 1056 2272 1068
rect 794 984 820 1056
rect 925 984 951 1020
rect 1167 868 1193 1056
rect 2093 984 2119 1056
rect 2258 1036 2272 1056
rect 2304 1036 2318 1068
rect 2258 1022 2318 1036
rect 2195 984 2221 1020
rect 2535 1008 2561 1044
rect 1298 868 1324 904
rect 1400 868 1426 904
rect 1633 868 1659 904
rect 1793 868 1819 904
rect 2637 984 2663 1020
rect 2908 1008 2934 1044
rect 188 770 214 784
rect 171 756 231 770
rect 171 724 185 756
rect 217 724 231 756
rect 319 748 345 784
rect 561 770 587 784
rect 544 756 604 770
rect 171 710 231 724
rect 544 724 558 756
rect 590 724 604 756
rect 692 748 718 784
rect 794 748 820 784
rect 925 770 951 784
rect 908 756 968 770
rect 544 710 604 724
rect 908 724 922 756
rect 954 724 968 756
rect 1167 748 1193 784
rect 1298 770 1324 784
rect 1400 770 1426 784
rect 1633 770 1659 784
rect 1793 770 1819 784
rect 1281 756 1341 770
rect 908 710 968 724
rect 1281 724 1295 756
rect 1327 724 1341 756
rect 1281 710 1341 724
rect 1383 756 1443 770
rect 1383 724 1397 756
rect 1429 724 1443 756
rect 1383 710 1443 724
rect 1616 756 1676 770
rect 1616 724 1630 756
rect 1662 724 1676 756
rect 1616 710 1676 724
rect 1776 756 1836 770
rect 1776 724 1790 756
rect 1822 724 1836 756
rect 2093 748 2119 784
rect 2195 770 2221 784
rect 2535 770 2561 784
rect 2637 770 2663 784
rect 2908 770 2934 784
rect 2178 756 2238 770
rect 1776 710 1836 724
rect 2178 724 2192 756
rect 2224 724 2238 756
rect 2178 710 2238 724
rect 2518 756 2578 770
rect 2518 724 2532 756
rect 2564 724 2578 756
rect 2518 710 2578 724
rect 2620 756 2680 770
rect 2620 724 2634 756
rect 2666 724 2680 756
rect 2620 710 2680 724
rect 2891 756 2951 770
rect 2891 724 2905 756
rect 2937 724 2951 756
rect 2891 710 2951 724
rect 353 604 413 618
rect 353 572 367 604
rect 399 602 413 604
rect 908 604 968 618
rect 908 602 922 604
rect 399 576 922 602
rect 399 572 413 576
rect 353 558 413 572
rect 908 572 922 576
rect 954 602 968 604
rect 1099 604 1159 618
rect 1099 602 1113 604
rect 954 576 1113 602
rect 954 572 968 576
rect 908 558 968 572
rect 1099 572 1113 576
rect 1145 572 1159 604
rect 1099 558 1159 572
rect 1201 604 1261 618
rect 1201 572 1215 604
rect 1247 602 1261 604
rect 1463 604 1523 618
rect 1463 602 1477 604
rect 1247 576 1477 602
rect 1247 572 1261 576
rect 1201 558 1261 572
rect 1463 572 1477 576
rect 1509 572 1523 604
rect 1463 558 1523 572
rect 171 440 231 454
rect 171 408 185 440
rect 217 408 231 440
rect 544 440 604 454
rect 171 394 231 408
rect 188 380 214 394
rect 319 380 345 416
rect 544 408 558 440
rect 590 408 604 440
rect 908 440 968 454
rect 544 394 604 408
rect 561 380 587 394
rect 692 380 718 416
rect 794 380 820 416
rect 908 408 922 440
rect 954 408 968 440
rect 1281 440 1341 454
rect 908 394 968 408
rect 925 380 951 394
rect 1167 380 1193 416
rect 1281 408 1295 440
rect 1327 408 1341 440
rect 1281 394 1341 408
rect 1383 440 1443 454
rect 1383 408 1397 440
rect 1429 408 1443 440
rect 1383 394 1443 408
rect 1616 440 1676 454
rect 1616 408 1630 440
rect 1662 408 1676 440
rect 1616 394 1676 408
rect 1776 440 1836 454
rect 1776 408 1790 440
rect 1822 408 1836 440
rect 2178 440 2238 454
rect 1776 394 1836 408
rect 1298 380 1324 394
rect 1400 380 1426 394
rect 1633 380 1659 394
rect 1793 380 1819 394
rect 2093 380 2119 416
rect 2178 408 2192 440
rect 2224 408 2238 440
rect 2178 394 2238 408
rect 2518 440 2578 454
rect 2518 408 2532 440
rect 2564 408 2578 440
rect 2518 394 2578 408
rect 2620 440 2680 454
rect 2620 408 2634 440
rect 2666 408 2680 440
rect 2620 394 2680 408
rect 2891 440 2951 454
rect 2891 408 2905 440
rect 2937 408 2951 440
rect 2891 394 2951 408
rect 2195 380 2221 394
rect 2535 380 2561 394
rect 2637 380 2663 394
rect 2908 380 2934 394
rect 188 260 214 296
rect 319 104 345 296
rect 561 260 587 296
rect 692 104 718 296
rect 794 166 820 240
rect 925 204 951 240
rect 1167 166 1193 296
rect 1298 260 1324 296
rect 1400 260 1426 296
rect 1633 260 1659 296
rect 1793 260 1819 296
rect 1996 186 2056 200
rect 1996 166 2010 186
rect 794 154 2010 166
rect 2042 154 2056 186
rect 794 140 2056 154
rect 2093 104 2119 252
rect 2195 216 2221 252
rect 2535 196 2561 232
rect 2637 216 2663 252
rect 2908 196 2934 232
rect 2258 124 2318 138
rect 2258 104 2272 124
rect 319 92 2272 104
rect 2304 92 2318 124
rect 319 78 2318 92
<< polycont >>
rect 2010 1132 2042 1164
rect 2272 1036 2304 1068
rect 185 724 217 756
rect 558 724 590 756
rect 922 724 954 756
rect 1295 724 1327 756
rect 1397 724 1429 756
rect 1630 724 1662 756
rect 1790 724 1822 756
rect 2192 724 2224 756
rect 2532 724 2564 756
rect 2634 724 2666 756
rect 2905 724 2937 756
rect 367 572 399 604
rect 922 572 954 604
rect 1113 572 1145 604
rect 1215 572 1247 604
rect 1477 572 1509 604
rect 185 408 217 440
rect 558 408 590 440
rect 922 408 954 440
rect 1295 408 1327 440
rect 1397 408 1429 440
rect 1630 408 1662 440
rect 1790 408 1822 440
rect 2192 408 2224 440
rect 2532 408 2564 440
rect 2634 408 2666 440
rect 2905 408 2937 440
rect 2010 154 2042 186
rect 2272 92 2304 124
<< metal1 >>
rect 0 1242 3168 1310
rect 0 1210 18 1242
rect 50 1210 86 1242
rect 118 1210 154 1242
rect 186 1210 222 1242
rect 254 1210 290 1242
rect 322 1210 358 1242
rect 390 1210 426 1242
rect 458 1210 494 1242
rect 526 1210 562 1242
rect 594 1210 630 1242
rect 662 1210 698 1242
rect 730 1210 766 1242
rect 798 1210 834 1242
rect 866 1210 902 1242
rect 934 1210 970 1242
rect 1002 1210 1038 1242
rect 1070 1210 1106 1242
rect 1138 1210 1174 1242
rect 1206 1210 1242 1242
rect 1274 1210 1310 1242
rect 1342 1210 1378 1242
rect 1410 1210 1446 1242
rect 1478 1210 1514 1242
rect 1546 1210 1582 1242
rect 1614 1210 1650 1242
rect 1682 1210 1718 1242
rect 1750 1210 1786 1242
rect 1818 1210 1854 1242
rect 1886 1210 1922 1242
rect 1954 1210 1990 1242
rect 2022 1210 2058 1242
rect 2090 1210 2126 1242
rect 2158 1210 2194 1242
rect 2226 1210 2262 1242
rect 2294 1210 2330 1242
rect 2362 1210 2398 1242
rect 2430 1210 2466 1242
rect 2498 1210 2534 1242
rect 2566 1210 2602 1242
rect 2634 1210 2670 1242
rect 2702 1210 2738 1242
rect 2770 1210 2806 1242
rect 2838 1210 2874 1242
rect 2906 1210 2942 1242
rect 2974 1210 3010 1242
rect 3042 1210 3118 1242
rect 3150 1210 3168 1242
rect 134 844 166 1210
rect 134 802 166 812
rect 265 844 297 854
rect 185 756 217 766
rect 185 674 217 724
rect 122 490 217 674
rect 185 440 217 490
rect 185 398 217 408
rect 134 352 166 362
rect 134 50 166 320
rect 265 352 297 812
rect 265 310 297 320
rect 367 844 399 854
rect 367 604 399 812
rect 507 844 539 1210
rect 842 912 874 922
rect 507 802 539 812
rect 638 844 670 854
rect 367 352 399 572
rect 558 756 590 766
rect 558 521 590 724
rect 553 512 595 521
rect 553 472 554 512
rect 594 472 595 512
rect 553 463 595 472
rect 558 440 590 463
rect 558 398 590 408
rect 367 310 399 320
rect 507 352 539 362
rect 507 50 539 320
rect 638 352 670 812
rect 740 844 772 854
rect 740 685 772 812
rect 842 844 874 880
rect 735 676 777 685
rect 735 636 736 676
rect 776 636 777 676
rect 735 627 777 636
rect 638 310 670 320
rect 740 352 772 627
rect 842 603 874 812
rect 973 912 1005 1210
rect 973 844 1005 880
rect 973 802 1005 812
rect 1113 844 1145 854
rect 922 756 954 766
rect 922 604 954 724
rect 837 594 879 603
rect 837 554 838 594
rect 878 554 879 594
rect 837 545 879 554
rect 740 310 772 320
rect 842 352 874 545
rect 922 440 954 572
rect 922 398 954 408
rect 1113 604 1145 812
rect 842 310 874 320
rect 973 352 1005 362
rect 973 50 1005 320
rect 1113 352 1145 572
rect 1113 310 1145 320
rect 1215 844 1247 854
rect 1215 604 1247 812
rect 1346 844 1378 1210
rect 1346 802 1378 812
rect 1477 844 1509 854
rect 1295 756 1327 766
rect 1295 603 1327 724
rect 1397 756 1429 766
rect 1215 352 1247 572
rect 1290 594 1332 603
rect 1290 554 1291 594
rect 1331 554 1332 594
rect 1290 545 1332 554
rect 1295 440 1327 545
rect 1295 398 1327 408
rect 1397 518 1429 724
rect 1477 604 1509 812
rect 1579 844 1611 1210
rect 1579 802 1611 812
rect 1710 844 1742 854
rect 1630 756 1662 766
rect 1630 674 1662 724
rect 1477 562 1509 572
rect 1562 518 1662 674
rect 1710 521 1742 812
rect 1870 844 1902 1210
rect 1870 802 1902 812
rect 2010 1164 2042 1174
rect 2010 912 2042 1132
rect 2010 844 2042 880
rect 1790 756 1822 766
rect 1790 685 1822 724
rect 1785 676 1827 685
rect 1785 636 1786 676
rect 1826 636 1827 676
rect 1785 627 1827 636
rect 1397 486 1662 518
rect 1397 440 1429 486
rect 1397 398 1429 408
rect 1630 440 1662 486
rect 1705 512 1747 521
rect 1705 472 1706 512
rect 1746 472 1747 512
rect 1705 463 1747 472
rect 1630 398 1662 408
rect 1790 440 1822 627
rect 1865 512 1907 521
rect 1865 472 1866 512
rect 1906 472 1907 512
rect 1865 463 1907 472
rect 1790 398 1822 408
rect 1215 310 1247 320
rect 1514 352 1546 362
rect 1514 50 1546 320
rect 1870 352 1902 463
rect 1870 310 1902 320
rect 2010 352 2042 812
rect 2141 912 2173 1210
rect 2141 844 2173 880
rect 2141 802 2173 812
rect 2272 1068 2304 1078
rect 2272 912 2304 1036
rect 2272 844 2304 880
rect 2192 756 2224 766
rect 2192 674 2224 724
rect 2138 490 2224 674
rect 2192 440 2224 490
rect 2192 398 2224 408
rect 2010 186 2042 320
rect 2010 144 2042 154
rect 2141 352 2173 362
rect 2141 50 2173 320
rect 2272 352 2304 812
rect 2452 980 2484 990
rect 2452 912 2484 948
rect 2452 844 2484 880
rect 2452 674 2484 812
rect 2583 912 2615 1210
rect 2854 980 2886 1210
rect 2583 844 2615 880
rect 2583 802 2615 812
rect 2714 912 2746 922
rect 2714 844 2746 880
rect 2532 756 2564 766
rect 2532 685 2564 724
rect 2634 756 2666 766
rect 2634 685 2666 724
rect 2426 490 2484 674
rect 2527 676 2569 685
rect 2527 636 2528 676
rect 2568 636 2569 676
rect 2527 627 2569 636
rect 2629 676 2671 685
rect 2629 636 2630 676
rect 2670 636 2671 676
rect 2629 627 2671 636
rect 2272 124 2304 320
rect 2452 352 2484 490
rect 2532 440 2564 627
rect 2532 398 2564 408
rect 2634 440 2666 627
rect 2634 398 2666 408
rect 2714 518 2746 812
rect 2854 912 2886 948
rect 2854 844 2886 880
rect 2854 802 2886 812
rect 2985 980 3017 990
rect 2985 912 3017 948
rect 2985 844 3017 880
rect 2905 756 2937 766
rect 2905 518 2937 724
rect 2714 486 2937 518
rect 2452 284 2484 320
rect 2452 242 2484 252
rect 2583 352 2615 362
rect 2262 92 2272 124
rect 2304 92 2314 124
rect 2583 50 2615 320
rect 2714 352 2746 486
rect 2905 440 2937 486
rect 2905 398 2937 408
rect 2985 674 3017 812
rect 2985 490 3046 674
rect 2714 310 2746 320
rect 2854 352 2886 362
rect 2854 284 2886 320
rect 2854 50 2886 252
rect 2985 352 3017 490
rect 2985 284 3017 320
rect 2985 242 3017 252
rect 0 18 18 50
rect 50 18 86 50
rect 118 18 154 50
rect 186 18 222 50
rect 254 18 290 50
rect 322 18 358 50
rect 390 18 426 50
rect 458 18 494 50
rect 526 18 562 50
rect 594 18 630 50
rect 662 18 698 50
rect 730 18 766 50
rect 798 18 834 50
rect 866 18 902 50
rect 934 18 970 50
rect 1002 18 1038 50
rect 1070 18 1106 50
rect 1138 18 1174 50
rect 1206 18 1242 50
rect 1274 18 1310 50
rect 1342 18 1378 50
rect 1410 18 1446 50
rect 1478 18 1514 50
rect 1546 18 1582 50
rect 1614 18 1650 50
rect 1682 18 1718 50
rect 1750 18 1786 50
rect 1818 18 1854 50
rect 1886 18 1922 50
rect 1954 18 1990 50
rect 2022 18 2058 50
rect 2090 18 2126 50
rect 2158 18 2194 50
rect 2226 18 2262 50
rect 2294 18 2330 50
rect 2362 18 2398 50
rect 2430 18 2466 50
rect 2498 18 2534 50
rect 2566 18 2602 50
rect 2634 18 2670 50
rect 2702 18 2738 50
rect 2770 18 2806 50
rect 2838 18 2874 50
rect 2906 18 2942 50
rect 2974 18 3010 50
rect 3042 18 3118 50
rect 3150 18 3168 50
rect 0 -50 3168 18
<< via1 >>
rect 554 472 594 512
rect 736 636 776 676
rect 838 554 878 594
rect 1291 554 1331 594
rect 1786 636 1826 676
rect 1706 472 1746 512
rect 1866 472 1906 512
rect 2528 636 2568 676
rect 2630 636 2670 676
<< metal2 >>
rect 727 636 736 676
rect 776 636 1786 676
rect 1826 636 2528 676
rect 2568 636 2630 676
rect 2670 636 2679 676
rect 829 554 838 594
rect 878 554 1291 594
rect 1331 554 1340 594
rect 545 472 554 512
rect 594 472 1706 512
rect 1746 472 1866 512
rect 1906 472 1915 512
<< labels >>
rlabel metal1 3002 540 3046 636 0 Q
port 1 nsew signal output
rlabel metal1 2426 540 2470 636 0 Q_N
port 2 nsew signal output
rlabel metal1 2138 540 2182 636 0 CLK
port 3 nsew signal input
rlabel metal1 122 540 166 636 0 D
port 4 nsew signal input
rlabel metal1 1562 540 1606 636 0 RESET_B
port 5 nsew signal input
rlabel metal1 0 1210 3168 1310 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -50 3168 50 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3168 1260
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
