magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797781682
<< nwell >>
rect -48 588 3312 1308
<< nmos >>
rect 217 296 243 380
rect 319 296 345 380
rect 450 296 476 380
rect 692 296 718 380
rect 823 296 849 380
rect 925 240 951 380
rect 1056 240 1082 380
rect 1298 296 1324 380
rect 1429 296 1455 380
rect 1531 296 1557 380
rect 1764 296 1790 380
rect 1924 296 1950 380
rect 2224 252 2250 380
rect 2326 252 2352 380
rect 2666 232 2692 380
rect 2768 252 2794 380
rect 3027 232 3053 380
<< pmos >>
rect 217 784 243 868
rect 319 784 345 868
rect 450 784 476 868
rect 692 784 718 868
rect 823 784 849 868
rect 925 784 951 984
rect 1056 784 1082 984
rect 1298 784 1324 868
rect 1429 784 1455 868
rect 1531 784 1557 868
rect 1764 784 1790 868
rect 1924 784 1950 868
rect 2224 784 2250 984
rect 2326 784 2352 984
rect 2666 784 2692 1008
rect 2768 784 2794 984
rect 3027 784 3053 1008
<< ndiff >>
rect 120 352 217 380
rect 120 320 134 352
rect 166 320 217 352
rect 120 296 217 320
rect 243 296 319 380
rect 345 352 450 380
rect 345 320 396 352
rect 428 320 450 352
rect 345 296 450 320
rect 476 352 544 380
rect 476 320 498 352
rect 530 320 544 352
rect 476 296 544 320
rect 624 352 692 380
rect 624 320 638 352
rect 670 320 692 352
rect 624 296 692 320
rect 718 352 823 380
rect 718 320 769 352
rect 801 320 823 352
rect 718 296 823 320
rect 849 352 925 380
rect 849 320 871 352
rect 903 320 925 352
rect 849 296 925 320
rect 879 240 925 296
rect 951 352 1056 380
rect 951 320 973 352
rect 1005 320 1056 352
rect 951 240 1056 320
rect 1082 352 1150 380
rect 1082 320 1104 352
rect 1136 320 1150 352
rect 1082 240 1150 320
rect 1230 352 1298 380
rect 1230 320 1244 352
rect 1276 320 1298 352
rect 1230 296 1298 320
rect 1324 352 1429 380
rect 1324 320 1346 352
rect 1378 320 1429 352
rect 1324 296 1429 320
rect 1455 296 1531 380
rect 1557 352 1764 380
rect 1557 320 1645 352
rect 1677 320 1764 352
rect 1557 296 1764 320
rect 1790 296 1924 380
rect 1950 352 2047 380
rect 1950 320 2001 352
rect 2033 320 2047 352
rect 1950 296 2047 320
rect 2127 352 2224 380
rect 2127 320 2141 352
rect 2173 320 2224 352
rect 2127 252 2224 320
rect 2250 352 2326 380
rect 2250 320 2272 352
rect 2304 320 2326 352
rect 2250 252 2326 320
rect 2352 352 2449 380
rect 2352 320 2403 352
rect 2435 320 2449 352
rect 2352 252 2449 320
rect 2569 352 2666 380
rect 2569 320 2583 352
rect 2615 320 2666 352
rect 2569 284 2666 320
rect 2569 252 2583 284
rect 2615 252 2666 284
rect 2569 232 2666 252
rect 2692 352 2768 380
rect 2692 320 2714 352
rect 2746 320 2768 352
rect 2692 252 2768 320
rect 2794 352 2891 380
rect 2794 320 2845 352
rect 2877 320 2891 352
rect 2794 252 2891 320
rect 2959 352 3027 380
rect 2959 320 2973 352
rect 3005 320 3027 352
rect 2959 284 3027 320
rect 2959 252 2973 284
rect 3005 252 3027 284
rect 2692 232 2738 252
rect 2959 232 3027 252
rect 3053 352 3150 380
rect 3053 320 3104 352
rect 3136 320 3150 352
rect 3053 284 3150 320
rect 3053 252 3104 284
rect 3136 252 3150 284
rect 3053 232 3150 252
<< pdiff >>
rect 879 868 925 984
rect 120 844 217 868
rect 120 812 134 844
rect 166 812 217 844
rect 120 784 217 812
rect 243 844 319 868
rect 243 812 265 844
rect 297 812 319 844
rect 243 784 319 812
rect 345 844 450 868
rect 345 812 396 844
rect 428 812 450 844
rect 345 784 450 812
rect 476 844 544 868
rect 476 812 498 844
rect 530 812 544 844
rect 476 784 544 812
rect 624 844 692 868
rect 624 812 638 844
rect 670 812 692 844
rect 624 784 692 812
rect 718 844 823 868
rect 718 812 769 844
rect 801 812 823 844
rect 718 784 823 812
rect 849 844 925 868
rect 849 812 871 844
rect 903 812 925 844
rect 849 784 925 812
rect 951 912 1056 984
rect 951 880 973 912
rect 1005 880 1056 912
rect 951 844 1056 880
rect 951 812 973 844
rect 1005 812 1056 844
rect 951 784 1056 812
rect 1082 912 1150 984
rect 1082 880 1104 912
rect 1136 880 1150 912
rect 1082 844 1150 880
rect 2127 912 2224 984
rect 2127 880 2141 912
rect 2173 880 2224 912
rect 1082 812 1104 844
rect 1136 812 1150 844
rect 1082 784 1150 812
rect 1230 844 1298 868
rect 1230 812 1244 844
rect 1276 812 1298 844
rect 1230 784 1298 812
rect 1324 844 1429 868
rect 1324 812 1346 844
rect 1378 812 1429 844
rect 1324 784 1429 812
rect 1455 844 1531 868
rect 1455 812 1477 844
rect 1509 812 1531 844
rect 1455 784 1531 812
rect 1557 844 1654 868
rect 1557 812 1608 844
rect 1640 812 1654 844
rect 1557 784 1654 812
rect 1696 844 1764 868
rect 1696 812 1710 844
rect 1742 812 1764 844
rect 1696 784 1764 812
rect 1790 844 1924 868
rect 1790 812 1841 844
rect 1873 812 1924 844
rect 1790 784 1924 812
rect 1950 844 2047 868
rect 1950 812 2001 844
rect 2033 812 2047 844
rect 1950 784 2047 812
rect 2127 844 2224 880
rect 2127 812 2141 844
rect 2173 812 2224 844
rect 2127 784 2224 812
rect 2250 912 2326 984
rect 2250 880 2272 912
rect 2304 880 2326 912
rect 2250 844 2326 880
rect 2250 812 2272 844
rect 2304 812 2326 844
rect 2250 784 2326 812
rect 2352 912 2449 984
rect 2352 880 2403 912
rect 2435 880 2449 912
rect 2352 844 2449 880
rect 2352 812 2403 844
rect 2435 812 2449 844
rect 2352 784 2449 812
rect 2569 980 2666 1008
rect 2569 948 2583 980
rect 2615 948 2666 980
rect 2569 912 2666 948
rect 2569 880 2583 912
rect 2615 880 2666 912
rect 2569 844 2666 880
rect 2569 812 2583 844
rect 2615 812 2666 844
rect 2569 784 2666 812
rect 2692 984 2738 1008
rect 2692 912 2768 984
rect 2692 880 2714 912
rect 2746 880 2768 912
rect 2692 844 2768 880
rect 2692 812 2714 844
rect 2746 812 2768 844
rect 2692 784 2768 812
rect 2794 912 2891 984
rect 2794 880 2845 912
rect 2877 880 2891 912
rect 2794 844 2891 880
rect 2794 812 2845 844
rect 2877 812 2891 844
rect 2794 784 2891 812
rect 2959 980 3027 1008
rect 2959 948 2973 980
rect 3005 948 3027 980
rect 2959 912 3027 948
rect 2959 880 2973 912
rect 3005 880 3027 912
rect 2959 844 3027 880
rect 2959 812 2973 844
rect 3005 812 3027 844
rect 2959 784 3027 812
rect 3053 980 3150 1008
rect 3053 948 3104 980
rect 3136 948 3150 980
rect 3053 912 3150 948
rect 3053 880 3104 912
rect 3136 880 3150 912
rect 3053 844 3150 880
rect 3053 812 3104 844
rect 3136 812 3150 844
rect 3053 784 3150 812
<< ndiffc >>
rect 134 320 166 352
rect 396 320 428 352
rect 498 320 530 352
rect 638 320 670 352
rect 769 320 801 352
rect 871 320 903 352
rect 973 320 1005 352
rect 1104 320 1136 352
rect 1244 320 1276 352
rect 1346 320 1378 352
rect 1645 320 1677 352
rect 2001 320 2033 352
rect 2141 320 2173 352
rect 2272 320 2304 352
rect 2403 320 2435 352
rect 2583 320 2615 352
rect 2583 252 2615 284
rect 2714 320 2746 352
rect 2845 320 2877 352
rect 2973 320 3005 352
rect 2973 252 3005 284
rect 3104 320 3136 352
rect 3104 252 3136 284
<< pdiffc >>
rect 134 812 166 844
rect 265 812 297 844
rect 396 812 428 844
rect 498 812 530 844
rect 638 812 670 844
rect 769 812 801 844
rect 871 812 903 844
rect 973 880 1005 912
rect 973 812 1005 844
rect 1104 880 1136 912
rect 2141 880 2173 912
rect 1104 812 1136 844
rect 1244 812 1276 844
rect 1346 812 1378 844
rect 1477 812 1509 844
rect 1608 812 1640 844
rect 1710 812 1742 844
rect 1841 812 1873 844
rect 2001 812 2033 844
rect 2141 812 2173 844
rect 2272 880 2304 912
rect 2272 812 2304 844
rect 2403 880 2435 912
rect 2403 812 2435 844
rect 2583 948 2615 980
rect 2583 880 2615 912
rect 2583 812 2615 844
rect 2714 880 2746 912
rect 2714 812 2746 844
rect 2845 880 2877 912
rect 2845 812 2877 844
rect 2973 948 3005 980
rect 2973 880 3005 912
rect 2973 812 3005 844
rect 3104 948 3136 980
rect 3104 880 3136 912
rect 3104 812 3136 844
<< psubdiff >>
rect 0 480 3264 540
rect 0 64 30 480
rect 3234 64 3264 480
rect 0 50 3264 64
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
rect 3042 18 3078 50
rect 3110 18 3146 50
rect 3178 18 3214 50
rect 3246 18 3264 50
rect 0 0 3264 18
<< nsubdiff >>
rect 0 1242 3264 1260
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
rect 3042 1210 3078 1242
rect 3110 1210 3146 1242
rect 3178 1210 3214 1242
rect 3246 1210 3264 1242
rect 0 1196 3264 1210
rect 0 696 30 1196
rect 3234 696 3264 1196
rect 0 636 3264 696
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
rect 3078 18 3110 50
rect 3146 18 3178 50
rect 3214 18 3246 50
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
rect 3078 1210 3110 1242
rect 3146 1210 3178 1242
rect 3214 1210 3246 1242
<< poly >>
rect 2127 1164 2187 1178
rect 2127 1158 2141 1164
rect 450 1132 2141 1158
rect 2173 1132 2187 1164
rect 217 868 243 904
rect 319 868 345 904
rect 450 868 476 1132
rect 692 868 718 904
rect 823 868 849 1132
rect 2127 1118 2187 1132
rect 925 1068 2449 1082
rect 925 1056 2403 1068
rect 925 984 951 1056
rect 1056 984 1082 1020
rect 1298 868 1324 1056
rect 2224 984 2250 1056
rect 2389 1036 2403 1056
rect 2435 1036 2449 1068
rect 2389 1022 2449 1036
rect 2326 984 2352 1020
rect 2666 1008 2692 1044
rect 1429 868 1455 904
rect 1531 868 1557 904
rect 1764 868 1790 904
rect 1924 868 1950 904
rect 2768 984 2794 1020
rect 3027 1008 3053 1044
rect 217 770 243 784
rect 319 770 345 784
rect 200 756 260 770
rect 200 724 214 756
rect 246 724 260 756
rect 200 710 260 724
rect 302 756 362 770
rect 302 724 316 756
rect 348 724 362 756
rect 450 748 476 784
rect 692 770 718 784
rect 675 756 735 770
rect 302 710 362 724
rect 675 724 689 756
rect 721 724 735 756
rect 823 748 849 784
rect 925 748 951 784
rect 1056 770 1082 784
rect 1039 756 1099 770
rect 675 710 735 724
rect 1039 724 1053 756
rect 1085 724 1099 756
rect 1298 748 1324 784
rect 1429 770 1455 784
rect 1531 770 1557 784
rect 1764 770 1790 784
rect 1924 770 1950 784
rect 1412 756 1472 770
rect 1039 710 1099 724
rect 1412 724 1426 756
rect 1458 724 1472 756
rect 1412 710 1472 724
rect 1514 756 1574 770
rect 1514 724 1528 756
rect 1560 724 1574 756
rect 1514 710 1574 724
rect 1747 756 1807 770
rect 1747 724 1761 756
rect 1793 724 1807 756
rect 1747 710 1807 724
rect 1907 756 1967 770
rect 1907 724 1921 756
rect 1953 724 1967 756
rect 2224 748 2250 784
rect 2326 770 2352 784
rect 2666 770 2692 784
rect 2768 770 2794 784
rect 3027 770 3053 784
rect 2309 756 2369 770
rect 1907 710 1967 724
rect 2309 724 2323 756
rect 2355 724 2369 756
rect 2309 710 2369 724
rect 2649 756 2709 770
rect 2649 724 2663 756
rect 2695 724 2709 756
rect 2649 710 2709 724
rect 2751 756 2811 770
rect 2751 724 2765 756
rect 2797 724 2811 756
rect 2751 710 2811 724
rect 3010 756 3070 770
rect 3010 724 3024 756
rect 3056 724 3070 756
rect 3010 710 3070 724
rect 120 604 180 618
rect 120 572 134 604
rect 166 602 180 604
rect 382 604 442 618
rect 382 602 396 604
rect 166 576 396 602
rect 166 572 180 576
rect 120 558 180 572
rect 382 572 396 576
rect 428 572 442 604
rect 382 558 442 572
rect 484 604 544 618
rect 484 572 498 604
rect 530 602 544 604
rect 1039 604 1099 618
rect 1039 602 1053 604
rect 530 576 1053 602
rect 530 572 544 576
rect 484 558 544 572
rect 1039 572 1053 576
rect 1085 602 1099 604
rect 1230 604 1290 618
rect 1230 602 1244 604
rect 1085 576 1244 602
rect 1085 572 1099 576
rect 1039 558 1099 572
rect 1230 572 1244 576
rect 1276 572 1290 604
rect 1230 558 1290 572
rect 1332 604 1392 618
rect 1332 572 1346 604
rect 1378 602 1392 604
rect 1594 604 1654 618
rect 1594 602 1608 604
rect 1378 576 1608 602
rect 1378 572 1392 576
rect 1332 558 1392 572
rect 1594 572 1608 576
rect 1640 572 1654 604
rect 1594 558 1654 572
rect 200 440 260 454
rect 200 408 214 440
rect 246 408 260 440
rect 200 394 260 408
rect 302 440 362 454
rect 302 408 316 440
rect 348 408 362 440
rect 675 440 735 454
rect 302 394 362 408
rect 217 380 243 394
rect 319 380 345 394
rect 450 380 476 416
rect 675 408 689 440
rect 721 408 735 440
rect 1039 440 1099 454
rect 675 394 735 408
rect 692 380 718 394
rect 823 380 849 416
rect 925 380 951 416
rect 1039 408 1053 440
rect 1085 408 1099 440
rect 1412 440 1472 454
rect 1039 394 1099 408
rect 1056 380 1082 394
rect 1298 380 1324 416
rect 1412 408 1426 440
rect 1458 408 1472 440
rect 1412 394 1472 408
rect 1514 440 1574 454
rect 1514 408 1528 440
rect 1560 408 1574 440
rect 1514 394 1574 408
rect 1747 440 1807 454
rect 1747 408 1761 440
rect 1793 408 1807 440
rect 1747 394 1807 408
rect 1907 440 1967 454
rect 1907 408 1921 440
rect 1953 408 1967 440
rect 2309 440 2369 454
rect 1907 394 1967 408
rect 1429 380 1455 394
rect 1531 380 1557 394
rect 1764 380 1790 394
rect 1924 380 1950 394
rect 2224 380 2250 416
rect 2309 408 2323 440
rect 2355 408 2369 440
rect 2309 394 2369 408
rect 2649 440 2709 454
rect 2649 408 2663 440
rect 2695 408 2709 440
rect 2649 394 2709 408
rect 2751 440 2811 454
rect 2751 408 2765 440
rect 2797 408 2811 440
rect 2751 394 2811 408
rect 3010 440 3070 454
rect 3010 408 3024 440
rect 3056 408 3070 440
rect 3010 394 3070 408
rect 2326 380 2352 394
rect 2666 380 2692 394
rect 2768 380 2794 394
rect 3027 380 3053 394
rect 217 260 243 296
rect 319 260 345 296
rect 450 104 476 296
rect 692 260 718 296
rect 823 104 849 296
rect 925 166 951 240
rect 1056 204 1082 240
rect 1298 166 1324 296
rect 1429 260 1455 296
rect 1531 260 1557 296
rect 1764 260 1790 296
rect 1924 260 1950 296
rect 2127 186 2187 200
rect 2127 166 2141 186
rect 925 154 2141 166
rect 2173 154 2187 186
rect 925 140 2187 154
rect 2224 104 2250 252
rect 2326 216 2352 252
rect 2666 196 2692 232
rect 2768 216 2794 252
rect 3027 196 3053 232
rect 2389 124 2449 138
rect 2389 104 2403 124
rect 450 92 2403 104
rect 2435 92 2449 124
rect 450 78 2449 92
<< polycont >>
rect 2141 1132 2173 1164
rect 2403 1036 2435 1068
rect 214 724 246 756
rect 316 724 348 756
rect 689 724 721 756
rect 1053 724 1085 756
rect 1426 724 1458 756
rect 1528 724 1560 756
rect 1761 724 1793 756
rect 1921 724 1953 756
rect 2323 724 2355 756
rect 2663 724 2695 756
rect 2765 724 2797 756
rect 3024 724 3056 756
rect 134 572 166 604
rect 396 572 428 604
rect 498 572 530 604
rect 1053 572 1085 604
rect 1244 572 1276 604
rect 1346 572 1378 604
rect 1608 572 1640 604
rect 214 408 246 440
rect 316 408 348 440
rect 689 408 721 440
rect 1053 408 1085 440
rect 1426 408 1458 440
rect 1528 408 1560 440
rect 1761 408 1793 440
rect 1921 408 1953 440
rect 2323 408 2355 440
rect 2663 408 2695 440
rect 2765 408 2797 440
rect 3024 408 3056 440
rect 2141 154 2173 186
rect 2403 92 2435 124
<< metal1 >>
rect 0 1242 3264 1310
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
rect 3042 1210 3078 1242
rect 3110 1210 3146 1242
rect 3178 1210 3214 1242
rect 3246 1210 3264 1242
rect 134 844 166 854
rect 134 604 166 812
rect 265 844 297 1210
rect 265 802 297 812
rect 396 844 428 854
rect 209 758 251 767
rect 209 718 210 758
rect 250 718 251 758
rect 209 709 251 718
rect 316 756 348 766
rect 134 562 166 572
rect 214 440 246 709
rect 316 674 348 724
rect 314 490 358 674
rect 396 604 428 812
rect 214 398 246 408
rect 316 440 348 490
rect 316 398 348 408
rect 134 352 166 362
rect 134 50 166 320
rect 396 352 428 572
rect 396 310 428 320
rect 498 844 530 854
rect 498 604 530 812
rect 638 844 670 1210
rect 973 912 1005 922
rect 638 802 670 812
rect 769 844 801 854
rect 498 352 530 572
rect 689 756 721 766
rect 689 521 721 724
rect 684 512 726 521
rect 684 472 685 512
rect 725 472 726 512
rect 684 463 726 472
rect 689 440 721 463
rect 689 398 721 408
rect 498 310 530 320
rect 638 352 670 362
rect 638 50 670 320
rect 769 352 801 812
rect 871 844 903 854
rect 871 685 903 812
rect 973 844 1005 880
rect 866 676 908 685
rect 866 636 867 676
rect 907 636 908 676
rect 866 627 908 636
rect 769 310 801 320
rect 871 352 903 627
rect 973 603 1005 812
rect 1104 912 1136 1210
rect 1104 844 1136 880
rect 1104 802 1136 812
rect 1244 844 1276 854
rect 1053 756 1085 766
rect 1053 604 1085 724
rect 968 594 1010 603
rect 968 554 969 594
rect 1009 554 1010 594
rect 968 545 1010 554
rect 871 310 903 320
rect 973 352 1005 545
rect 1053 440 1085 572
rect 1053 398 1085 408
rect 1244 604 1276 812
rect 973 310 1005 320
rect 1104 352 1136 362
rect 1104 50 1136 320
rect 1244 352 1276 572
rect 1244 310 1276 320
rect 1346 844 1378 854
rect 1346 604 1378 812
rect 1477 844 1509 1210
rect 1477 802 1509 812
rect 1608 844 1640 854
rect 1426 756 1458 766
rect 1426 603 1458 724
rect 1523 758 1565 767
rect 1523 718 1524 758
rect 1564 718 1565 758
rect 1523 709 1565 718
rect 1346 352 1378 572
rect 1421 594 1463 603
rect 1421 554 1422 594
rect 1462 554 1463 594
rect 1421 545 1463 554
rect 1426 440 1458 545
rect 1426 398 1458 408
rect 1528 518 1560 709
rect 1608 604 1640 812
rect 1710 844 1742 1210
rect 1710 802 1742 812
rect 1841 844 1873 854
rect 1608 562 1640 572
rect 1754 758 1798 767
rect 1754 718 1757 758
rect 1797 718 1798 758
rect 1754 518 1798 718
rect 1841 521 1873 812
rect 2001 844 2033 1210
rect 2001 802 2033 812
rect 2141 1164 2173 1174
rect 2141 912 2173 1132
rect 2141 844 2173 880
rect 1921 756 1953 766
rect 1921 685 1953 724
rect 1916 676 1958 685
rect 1916 636 1917 676
rect 1957 636 1958 676
rect 1916 627 1958 636
rect 1528 490 1798 518
rect 1836 512 1878 521
rect 1528 486 1793 490
rect 1528 440 1560 486
rect 1528 398 1560 408
rect 1761 440 1793 486
rect 1836 472 1837 512
rect 1877 472 1878 512
rect 1836 463 1878 472
rect 1761 398 1793 408
rect 1921 440 1953 627
rect 1996 512 2038 521
rect 1996 472 1997 512
rect 2037 472 2038 512
rect 1996 463 2038 472
rect 1921 398 1953 408
rect 1346 310 1378 320
rect 1645 352 1677 362
rect 1645 50 1677 320
rect 2001 352 2033 463
rect 2001 310 2033 320
rect 2141 352 2173 812
rect 2272 912 2304 1210
rect 2272 844 2304 880
rect 2272 802 2304 812
rect 2403 1068 2435 1078
rect 2403 912 2435 1036
rect 2403 844 2435 880
rect 2323 756 2355 766
rect 2323 674 2355 724
rect 2234 490 2355 674
rect 2323 440 2355 490
rect 2323 398 2355 408
rect 2141 186 2173 320
rect 2141 144 2173 154
rect 2272 352 2304 362
rect 2272 50 2304 320
rect 2403 352 2435 812
rect 2583 980 2615 990
rect 2583 912 2615 948
rect 2583 844 2615 880
rect 2583 674 2615 812
rect 2714 912 2746 1210
rect 2973 980 3005 1210
rect 2714 844 2746 880
rect 2714 802 2746 812
rect 2845 912 2877 922
rect 2845 844 2877 880
rect 2663 756 2695 766
rect 2663 685 2695 724
rect 2765 756 2797 766
rect 2765 685 2797 724
rect 2522 490 2615 674
rect 2658 676 2700 685
rect 2658 636 2659 676
rect 2699 636 2700 676
rect 2658 627 2700 636
rect 2760 676 2802 685
rect 2760 636 2761 676
rect 2801 636 2802 676
rect 2760 627 2802 636
rect 2403 124 2435 320
rect 2583 352 2615 490
rect 2663 440 2695 627
rect 2663 398 2695 408
rect 2765 440 2797 627
rect 2765 398 2797 408
rect 2845 518 2877 812
rect 2973 912 3005 948
rect 2973 844 3005 880
rect 2973 802 3005 812
rect 3104 980 3136 990
rect 3104 912 3136 948
rect 3104 844 3136 880
rect 3024 756 3056 766
rect 3024 518 3056 724
rect 3104 674 3136 812
rect 2845 486 3056 518
rect 3098 490 3142 674
rect 2583 284 2615 320
rect 2583 242 2615 252
rect 2714 352 2746 362
rect 2393 92 2403 124
rect 2435 92 2445 124
rect 2714 50 2746 320
rect 2845 352 2877 486
rect 3024 440 3056 486
rect 3024 398 3056 408
rect 2845 310 2877 320
rect 2973 352 3005 362
rect 2973 284 3005 320
rect 2973 50 3005 252
rect 3104 352 3136 490
rect 3104 284 3136 320
rect 3104 242 3136 252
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
rect 3042 18 3078 50
rect 3110 18 3146 50
rect 3178 18 3214 50
rect 3246 18 3264 50
rect 0 -50 3264 18
<< via1 >>
rect 210 756 250 758
rect 210 724 214 756
rect 214 724 246 756
rect 246 724 250 756
rect 210 718 250 724
rect 685 472 725 512
rect 867 636 907 676
rect 969 554 1009 594
rect 1524 756 1564 758
rect 1524 724 1528 756
rect 1528 724 1560 756
rect 1560 724 1564 756
rect 1524 718 1564 724
rect 1422 554 1462 594
rect 1757 756 1797 758
rect 1757 724 1761 756
rect 1761 724 1793 756
rect 1793 724 1797 756
rect 1757 718 1797 724
rect 1917 636 1957 676
rect 1837 472 1877 512
rect 1997 472 2037 512
rect 2659 636 2699 676
rect 2761 636 2801 676
<< metal2 >>
rect 201 718 210 758
rect 250 718 1524 758
rect 1564 718 1757 758
rect 1797 718 1806 758
rect 858 636 867 676
rect 907 636 1917 676
rect 1957 636 2659 676
rect 2699 636 2761 676
rect 2801 636 2810 676
rect 960 554 969 594
rect 1009 554 1422 594
rect 1462 554 1471 594
rect 676 472 685 512
rect 725 472 1837 512
rect 1877 472 1997 512
rect 2037 472 2046 512
<< labels >>
rlabel metal1 3098 540 3142 636 0 Q
port 1 nsew signal output
rlabel metal1 2522 540 2566 636 0 Q_N
port 2 nsew signal output
rlabel metal1 2234 540 2278 636 0 CLK
port 3 nsew signal input
rlabel metal1 314 540 358 636 0 D
port 4 nsew signal input
rlabel metal1 1754 540 1798 636 0 RESET_B
port 5 nsew signal input
rlabel metal1 0 1210 3264 1310 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -50 3264 50 0 VSS
port 7 nsew ground bidirectional
rlabel ndiff 477 297 477 297 0 m
rlabel ndiff 952 241 952 241 0 m_n
rlabel ndiff 850 297 850 297 0 s
rlabel poly 676 395 676 395 0 s_n
<< properties >>
string FIXED_BBOX 0 0 3264 1260
string LEFclass CORE
string LEFsite FuvSite
string LEFsymmetry X Y
<< end >>
