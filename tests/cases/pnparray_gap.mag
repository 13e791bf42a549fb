magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -12 580 2568 3260
<< nbase >>
rect -512 2044 512 3068
rect 766 2044 1790 3068
rect 2044 2044 3068 3068
rect -512 766 512 1790
rect 766 766 1790 1790
rect 2044 766 3068 1790
rect -512 -512 512 512
rect 766 -512 1790 512
rect 2044 -512 3068 512
<< pdiff >>
rect -340 2884 340 2896
rect -340 2228 -328 2884
rect 328 2228 340 2884
rect -340 2216 340 2228
rect 938 2884 1618 2896
rect 938 2228 950 2884
rect 1606 2228 1618 2884
rect 938 2216 1618 2228
rect 2216 2884 2896 2896
rect 2216 2228 2228 2884
rect 2884 2228 2896 2884
rect 2216 2216 2896 2228
rect -340 1606 340 1618
rect -340 950 -328 1606
rect 328 950 340 1606
rect -340 938 340 950
rect 938 1606 1618 1618
rect 938 950 950 1606
rect 1606 950 1618 1606
rect 938 938 1618 950
rect 2216 1606 2896 1618
rect 2216 950 2228 1606
rect 2884 950 2896 1606
rect 2216 938 2896 950
rect -340 328 340 340
rect -340 -328 -328 328
rect 328 -328 340 328
rect -340 -340 340 -328
rect 938 328 1618 340
rect 938 -328 950 328
rect 1606 -328 1618 328
rect 938 -340 1618 -328
rect 2216 328 2896 340
rect 2216 -328 2228 328
rect 2884 -328 2896 328
rect 2216 -340 2896 -328
<< pdiffc >>
rect -328 2228 328 2884
rect 950 2228 1606 2884
rect 2228 2228 2884 2884
rect -328 950 328 1606
rect 950 950 1606 1606
rect 2228 950 2884 1606
rect -328 -328 328 328
rect 950 -328 1606 328
rect 2228 -328 2884 328
<< psubdiff >>
rect -680 3212 3236 3236
rect -680 3178 -656 3212
rect -622 3178 3178 3212
rect 3212 3178 3236 3212
rect -680 3154 3236 3178
rect -680 3140 -598 3154
rect -680 3106 -656 3140
rect -622 3106 -598 3140
rect -680 1958 -598 3106
rect 598 3140 680 3154
rect 598 3106 622 3140
rect 656 3106 680 3140
rect 598 1958 680 3106
rect 1876 3140 1958 3154
rect 1876 3106 1900 3140
rect 1934 3106 1958 3140
rect 1876 1958 1958 3106
rect 3154 3140 3236 3154
rect 3154 3106 3178 3140
rect 3212 3106 3236 3140
rect 3154 1958 3236 3106
rect -680 1934 1248 1958
rect -680 1900 -584 1934
rect -550 1900 694 1934
rect 728 1900 1248 1934
rect -680 1876 1248 1900
rect 1308 1934 3236 1958
rect 1308 1900 1972 1934
rect 2006 1900 3236 1934
rect 1308 1876 3236 1900
rect -680 680 -598 1876
rect 598 680 680 1876
rect 1876 680 1958 1876
rect 3154 680 3236 1876
rect -680 656 3236 680
rect -680 622 -584 656
rect -550 622 694 656
rect 728 622 1972 656
rect 2006 622 3236 656
rect -680 598 3236 622
rect -680 -550 -598 598
rect -680 -584 -656 -550
rect -622 -584 -598 -550
rect -680 -598 -598 -584
rect 598 -550 680 598
rect 598 -584 622 -550
rect 656 -584 680 -550
rect 598 -598 680 -584
rect 1876 -550 1958 598
rect 1876 -584 1900 -550
rect 1934 -584 1958 -550
rect 1876 -598 1958 -584
rect 3154 -550 3236 598
rect 3154 -584 3178 -550
rect 3212 -584 3236 -550
rect 3154 -598 3236 -584
rect -680 -622 3236 -598
rect -680 -656 -656 -622
rect -622 -656 3178 -622
rect 3212 -656 3236 -622
rect -680 -680 3236 -656
<< nsubdiff >>
rect -476 3008 476 3032
rect -476 2974 -452 3008
rect -418 2974 476 3008
rect -476 2950 476 2974
rect -476 2210 -394 2950
rect -476 2176 -452 2210
rect -418 2176 -394 2210
rect -476 2162 -394 2176
rect 394 2210 476 2950
rect 394 2176 418 2210
rect 452 2176 476 2210
rect 394 2162 476 2176
rect -476 2138 476 2162
rect -476 2104 -452 2138
rect -418 2104 476 2138
rect -476 2080 476 2104
rect 802 3008 1754 3032
rect 802 2974 826 3008
rect 860 2974 1754 3008
rect 802 2950 1754 2974
rect 802 2210 884 2950
rect 802 2176 826 2210
rect 860 2176 884 2210
rect 802 2162 884 2176
rect 1672 2210 1754 2950
rect 1672 2176 1696 2210
rect 1730 2176 1754 2210
rect 1672 2162 1754 2176
rect 802 2138 1754 2162
rect 802 2104 826 2138
rect 860 2104 1754 2138
rect 802 2080 1754 2104
rect 2080 3008 3032 3032
rect 2080 2974 2104 3008
rect 2138 2974 3032 3008
rect 2080 2950 3032 2974
rect 2080 2210 2162 2950
rect 2080 2176 2104 2210
rect 2138 2176 2162 2210
rect 2080 2162 2162 2176
rect 2950 2210 3032 2950
rect 2950 2176 2974 2210
rect 3008 2176 3032 2210
rect 2950 2162 3032 2176
rect 2080 2138 3032 2162
rect 2080 2104 2104 2138
rect 2138 2104 3032 2138
rect 2080 2080 3032 2104
rect -476 1730 476 1754
rect -476 1696 -452 1730
rect -418 1696 476 1730
rect -476 1672 476 1696
rect -476 932 -394 1672
rect -476 898 -452 932
rect -418 898 -394 932
rect -476 884 -394 898
rect 394 932 476 1672
rect 394 898 418 932
rect 452 898 476 932
rect 394 884 476 898
rect -476 860 476 884
rect -476 826 -452 860
rect -418 826 476 860
rect -476 802 476 826
rect 802 1730 1754 1754
rect 802 1696 826 1730
rect 860 1696 1754 1730
rect 802 1672 1754 1696
rect 802 932 884 1672
rect 802 898 826 932
rect 860 898 884 932
rect 802 884 884 898
rect 1672 932 1754 1672
rect 1672 898 1696 932
rect 1730 898 1754 932
rect 1672 884 1754 898
rect 802 860 1754 884
rect 802 826 826 860
rect 860 826 1754 860
rect 802 802 1754 826
rect 2080 1730 3032 1754
rect 2080 1696 2104 1730
rect 2138 1696 3032 1730
rect 2080 1672 3032 1696
rect 2080 932 2162 1672
rect 2080 898 2104 932
rect 2138 898 2162 932
rect 2080 884 2162 898
rect 2950 932 3032 1672
rect 2950 898 2974 932
rect 3008 898 3032 932
rect 2950 884 3032 898
rect 2080 860 3032 884
rect 2080 826 2104 860
rect 2138 826 3032 860
rect 2080 802 3032 826
rect -476 452 476 476
rect -476 418 -452 452
rect -418 418 476 452
rect -476 394 476 418
rect -476 -346 -394 394
rect -476 -380 -452 -346
rect -418 -380 -394 -346
rect -476 -394 -394 -380
rect 394 -346 476 394
rect 394 -380 418 -346
rect 452 -380 476 -346
rect 394 -394 476 -380
rect -476 -418 476 -394
rect -476 -452 -452 -418
rect -418 -452 476 -418
rect -476 -476 476 -452
rect 802 452 1754 476
rect 802 418 826 452
rect 860 418 1754 452
rect 802 394 1754 418
rect 802 -346 884 394
rect 802 -380 826 -346
rect 860 -380 884 -346
rect 802 -394 884 -380
rect 1672 -346 1754 394
rect 1672 -380 1696 -346
rect 1730 -380 1754 -346
rect 1672 -394 1754 -380
rect 802 -418 1754 -394
rect 802 -452 826 -418
rect 860 -452 1754 -418
rect 802 -476 1754 -452
rect 2080 452 3032 476
rect 2080 418 2104 452
rect 2138 418 3032 452
rect 2080 394 3032 418
rect 2080 -346 2162 394
rect 2080 -380 2104 -346
rect 2138 -380 2162 -346
rect 2080 -394 2162 -380
rect 2950 -346 3032 394
rect 2950 -380 2974 -346
rect 3008 -380 3032 -346
rect 2950 -394 3032 -380
rect 2080 -418 3032 -394
rect 2080 -452 2104 -418
rect 2138 -452 3032 -418
rect 2080 -476 3032 -452
<< psubdiffcont >>
rect -656 3178 -622 3212
rect 3178 3178 3212 3212
rect -656 3106 -622 3140
rect 622 3106 656 3140
rect 1900 3106 1934 3140
rect 3178 3106 3212 3140
rect -584 1900 -550 1934
rect 694 1900 728 1934
rect 1972 1900 2006 1934
rect -584 622 -550 656
rect 694 622 728 656
rect 1972 622 2006 656
rect -656 -584 -622 -550
rect 622 -584 656 -550
rect 1900 -584 1934 -550
rect 3178 -584 3212 -550
rect -656 -656 -622 -622
rect 3178 -656 3212 -622
<< nsubdiffcont >>
rect -452 2974 -418 3008
rect -452 2176 -418 2210
rect 418 2176 452 2210
rect -452 2104 -418 2138
rect 826 2974 860 3008
rect 826 2176 860 2210
rect 1696 2176 1730 2210
rect 826 2104 860 2138
rect 2104 2974 2138 3008
rect 2104 2176 2138 2210
rect 2974 2176 3008 2210
rect 2104 2104 2138 2138
rect -452 1696 -418 1730
rect -452 898 -418 932
rect 418 898 452 932
rect -452 826 -418 860
rect 826 1696 860 1730
rect 826 898 860 932
rect 1696 898 1730 932
rect 826 826 860 860
rect 2104 1696 2138 1730
rect 2104 898 2138 932
rect 2974 898 3008 932
rect 2104 826 2138 860
rect -452 418 -418 452
rect -452 -380 -418 -346
rect 418 -380 452 -346
rect -452 -452 -418 -418
rect 826 418 860 452
rect 826 -380 860 -346
rect 1696 -380 1730 -346
rect 826 -452 860 -418
rect 2104 418 2138 452
rect 2104 -380 2138 -346
rect 2974 -380 3008 -346
rect 2104 -452 2138 -418
<< locali >>
rect -672 3212 3228 3228
rect -672 3178 -656 3212
rect -622 3178 3178 3212
rect 3212 3178 3228 3212
rect -672 3140 -622 3178
rect -672 3106 -656 3140
rect -672 1934 -622 3106
rect 622 3140 656 3178
rect -468 3008 468 3024
rect -468 2974 -452 3008
rect -418 2974 468 3008
rect -468 2210 -418 2974
rect -328 2884 328 2900
rect -328 2212 328 2228
rect -468 2176 -452 2210
rect -468 2138 -418 2176
rect 418 2210 468 2974
rect 452 2176 468 2210
rect 418 2138 468 2176
rect -468 2104 -452 2138
rect -418 2104 468 2138
rect -468 2088 468 2104
rect 622 1934 656 3106
rect 1900 3140 1934 3178
rect 810 3008 1746 3024
rect 810 2974 826 3008
rect 860 2974 1746 3008
rect 810 2210 860 2974
rect 950 2884 1606 2900
rect 950 2212 1606 2228
rect 810 2176 826 2210
rect 810 2138 860 2176
rect 1696 2210 1746 2974
rect 1730 2176 1746 2210
rect 1696 2138 1746 2176
rect 810 2104 826 2138
rect 860 2104 1746 2138
rect 810 2088 1746 2104
rect 1900 1934 1934 3106
rect 3178 3140 3228 3178
rect 3212 3106 3228 3140
rect 2088 3008 3024 3024
rect 2088 2974 2104 3008
rect 2138 2974 3024 3008
rect 2088 2210 2138 2974
rect 2228 2884 2884 2900
rect 2228 2212 2884 2228
rect 2088 2176 2104 2210
rect 2088 2138 2138 2176
rect 2974 2210 3024 2974
rect 3008 2176 3024 2210
rect 2974 2138 3024 2176
rect 2088 2104 2104 2138
rect 2138 2104 3024 2138
rect 2088 2088 3024 2104
rect 3178 1934 3228 3106
rect -672 1900 -584 1934
rect -550 1900 694 1934
rect 728 1900 1248 1934
rect 1308 1900 1972 1934
rect 2006 1900 3228 1934
rect -672 656 -622 1900
rect -468 1730 468 1746
rect -468 1696 -452 1730
rect -418 1696 468 1730
rect -468 932 -418 1696
rect -328 1606 328 1622
rect -328 934 328 950
rect -468 898 -452 932
rect -468 860 -418 898
rect 418 932 468 1696
rect 452 898 468 932
rect 418 860 468 898
rect -468 826 -452 860
rect -418 826 468 860
rect -468 810 468 826
rect 622 656 656 1900
rect 810 1730 1746 1746
rect 810 1696 826 1730
rect 860 1696 1746 1730
rect 810 932 860 1696
rect 950 1606 1606 1622
rect 950 934 1606 950
rect 810 898 826 932
rect 810 860 860 898
rect 1696 932 1746 1696
rect 1730 898 1746 932
rect 1696 860 1746 898
rect 810 826 826 860
rect 860 826 1746 860
rect 810 810 1746 826
rect 1900 656 1934 1900
rect 2088 1730 3024 1746
rect 2088 1696 2104 1730
rect 2138 1696 3024 1730
rect 2088 932 2138 1696
rect 2228 1606 2884 1622
rect 2228 934 2884 950
rect 2088 898 2104 932
rect 2088 860 2138 898
rect 2974 932 3024 1696
rect 3008 898 3024 932
rect 2974 860 3024 898
rect 2088 826 2104 860
rect 2138 826 3024 860
rect 2088 810 3024 826
rect 3178 656 3228 1900
rect -672 622 -584 656
rect -550 622 694 656
rect 728 622 1972 656
rect 2006 622 3228 656
rect -672 -550 -622 622
rect -468 452 468 468
rect -468 418 -452 452
rect -418 418 468 452
rect -468 -346 -418 418
rect -328 328 328 344
rect -328 -344 328 -328
rect -468 -380 -452 -346
rect -468 -418 -418 -380
rect 418 -346 468 418
rect 452 -380 468 -346
rect 418 -418 468 -380
rect -468 -452 -452 -418
rect -418 -452 468 -418
rect -468 -468 468 -452
rect -672 -584 -656 -550
rect -672 -622 -622 -584
rect 622 -550 656 622
rect 810 452 1746 468
rect 810 418 826 452
rect 860 418 1746 452
rect 810 -346 860 418
rect 950 328 1606 344
rect 950 -344 1606 -328
rect 810 -380 826 -346
rect 810 -418 860 -380
rect 1696 -346 1746 418
rect 1730 -380 1746 -346
rect 1696 -418 1746 -380
rect 810 -452 826 -418
rect 860 -452 1746 -418
rect 810 -468 1746 -452
rect 622 -622 656 -584
rect 1900 -550 1934 622
rect 2088 452 3024 468
rect 2088 418 2104 452
rect 2138 418 3024 452
rect 2088 -346 2138 418
rect 2228 328 2884 344
rect 2228 -344 2884 -328
rect 2088 -380 2104 -346
rect 2088 -418 2138 -380
rect 2974 -346 3024 418
rect 3008 -380 3024 -346
rect 2974 -418 3024 -380
rect 2088 -452 2104 -418
rect 2138 -452 3024 -418
rect 2088 -468 3024 -452
rect 1900 -622 1934 -584
rect 3178 -550 3228 622
rect 3212 -584 3228 -550
rect 3178 -622 3228 -584
rect -672 -656 -656 -622
rect -622 -656 3178 -622
rect 3212 -656 3228 -622
rect -672 -672 3228 -656
<< viali >>
rect -656 3178 -622 3212
rect 3178 3178 3212 3212
rect -656 3106 -622 3140
rect 622 3106 656 3140
rect -452 2974 -418 3008
rect -328 2228 328 2884
rect -452 2176 -418 2210
rect 418 2176 452 2210
rect -452 2104 -418 2138
rect 1900 3106 1934 3140
rect 826 2974 860 3008
rect 950 2228 1606 2884
rect 826 2176 860 2210
rect 1696 2176 1730 2210
rect 826 2104 860 2138
rect 3178 3106 3212 3140
rect 2104 2974 2138 3008
rect 2228 2228 2884 2884
rect 2104 2176 2138 2210
rect 2974 2176 3008 2210
rect 2104 2104 2138 2138
rect -584 1900 -550 1934
rect 694 1900 728 1934
rect 1972 1900 2006 1934
rect -452 1696 -418 1730
rect -328 950 328 1606
rect -452 898 -418 932
rect 418 898 452 932
rect -452 826 -418 860
rect 826 1696 860 1730
rect 950 950 1606 1606
rect 826 898 860 932
rect 1696 898 1730 932
rect 826 826 860 860
rect 2104 1696 2138 1730
rect 2228 950 2884 1606
rect 2104 898 2138 932
rect 2974 898 3008 932
rect 2104 826 2138 860
rect -584 622 -550 656
rect 694 622 728 656
rect 1972 622 2006 656
rect -452 418 -418 452
rect -328 -328 328 328
rect -452 -380 -418 -346
rect 418 -380 452 -346
rect -452 -452 -418 -418
rect -656 -584 -622 -550
rect 826 418 860 452
rect 950 -328 1606 328
rect 826 -380 860 -346
rect 1696 -380 1730 -346
rect 826 -452 860 -418
rect 622 -584 656 -550
rect 2104 418 2138 452
rect 2228 -328 2884 328
rect 2104 -380 2138 -346
rect 2974 -380 3008 -346
rect 2104 -452 2138 -418
rect 1900 -584 1934 -550
rect 3178 -584 3212 -550
rect -656 -656 -622 -622
rect 3178 -656 3212 -622
<< metal1 >>
rect -668 3212 3224 3224
rect -668 3178 -656 3212
rect -622 3178 3178 3212
rect 3212 3178 3224 3212
rect -668 3172 3224 3178
rect -668 3140 -616 3172
rect -668 3106 -656 3140
rect -622 3106 -616 3140
rect -668 1940 -616 3106
rect 616 3140 662 3172
rect 616 3106 622 3140
rect 656 3106 662 3140
rect -464 3008 -196 3020
rect -464 2974 -452 3008
rect -418 2974 -196 3008
rect -464 2968 -196 2974
rect -144 2968 -26 3020
rect 26 2968 144 3020
rect 196 2968 464 3020
rect -464 2210 -412 2968
rect -334 2884 334 2896
rect -334 2228 -328 2884
rect 328 2228 334 2884
rect -334 2216 334 2228
rect -464 2176 -452 2210
rect -418 2176 -412 2210
rect -464 2144 -412 2176
rect 412 2210 464 2968
rect 412 2176 418 2210
rect 452 2176 464 2210
rect 412 2144 464 2176
rect -464 2138 -196 2144
rect -464 2104 -452 2138
rect -418 2104 -196 2138
rect -464 2092 -196 2104
rect -144 2092 -26 2144
rect 26 2092 144 2144
rect 196 2092 464 2144
rect 616 1940 662 3106
rect 1894 3140 1940 3172
rect 1894 3106 1900 3140
rect 1934 3106 1940 3140
rect 814 3008 1082 3020
rect 814 2974 826 3008
rect 860 2974 1082 3008
rect 814 2968 1082 2974
rect 1134 2968 1252 3020
rect 1304 2968 1422 3020
rect 1474 2968 1742 3020
rect 814 2210 866 2968
rect 944 2884 1612 2896
rect 944 2228 950 2884
rect 1606 2228 1612 2884
rect 944 2216 1612 2228
rect 814 2176 826 2210
rect 860 2176 866 2210
rect 814 2144 866 2176
rect 1690 2210 1742 2968
rect 1690 2176 1696 2210
rect 1730 2176 1742 2210
rect 1690 2144 1742 2176
rect 814 2138 1082 2144
rect 814 2104 826 2138
rect 860 2104 1082 2138
rect 814 2092 1082 2104
rect 1134 2092 1252 2144
rect 1304 2092 1422 2144
rect 1474 2092 1742 2144
rect 1894 1940 1940 3106
rect 3172 3140 3224 3172
rect 3172 3106 3178 3140
rect 3212 3106 3224 3140
rect 2092 3008 2360 3020
rect 2092 2974 2104 3008
rect 2138 2974 2360 3008
rect 2092 2968 2360 2974
rect 2412 2968 2530 3020
rect 2582 2968 2700 3020
rect 2752 2968 3020 3020
rect 2092 2210 2144 2968
rect 2222 2884 2890 2896
rect 2222 2228 2228 2884
rect 2884 2228 2890 2884
rect 2222 2216 2890 2228
rect 2092 2176 2104 2210
rect 2138 2176 2144 2210
rect 2092 2144 2144 2176
rect 2968 2210 3020 2968
rect 2968 2176 2974 2210
rect 3008 2176 3020 2210
rect 2968 2144 3020 2176
rect 2092 2138 2360 2144
rect 2092 2104 2104 2138
rect 2138 2104 2360 2138
rect 2092 2092 2360 2104
rect 2412 2092 2530 2144
rect 2582 2092 2700 2144
rect 2752 2092 3020 2144
rect 3172 1940 3224 3106
rect -668 1934 1248 1940
rect -668 1900 -584 1934
rect -550 1900 694 1934
rect 728 1900 1248 1934
rect -668 1894 1248 1900
rect 1308 1934 3224 1940
rect 1308 1900 1972 1934
rect 2006 1900 3224 1934
rect 1308 1894 3224 1900
rect -668 662 -616 1894
rect -464 1730 -196 1742
rect -464 1696 -452 1730
rect -418 1696 -196 1730
rect -464 1690 -196 1696
rect -144 1690 -26 1742
rect 26 1690 144 1742
rect 196 1690 464 1742
rect -464 932 -412 1690
rect -334 1606 334 1618
rect -334 950 -328 1606
rect 328 950 334 1606
rect -334 938 334 950
rect -464 898 -452 932
rect -418 898 -412 932
rect -464 866 -412 898
rect 412 932 464 1690
rect 412 898 418 932
rect 452 898 464 932
rect 412 866 464 898
rect -464 860 -196 866
rect -464 826 -452 860
rect -418 826 -196 860
rect -464 814 -196 826
rect -144 814 -26 866
rect 26 814 144 866
rect 196 814 464 866
rect 616 662 662 1894
rect 814 1730 1082 1742
rect 814 1696 826 1730
rect 860 1696 1082 1730
rect 814 1690 1082 1696
rect 1134 1690 1252 1742
rect 1304 1690 1422 1742
rect 1474 1690 1742 1742
rect 814 932 866 1690
rect 944 1606 1612 1618
rect 1690 1606 1742 1690
rect 944 950 950 1606
rect 1606 950 1742 1606
rect 944 938 1612 950
rect 814 898 826 932
rect 860 898 866 932
rect 814 866 866 898
rect 1690 932 1742 950
rect 1690 898 1696 932
rect 1730 898 1742 932
rect 1690 866 1742 898
rect 814 860 1082 866
rect 814 826 826 860
rect 860 826 1082 860
rect 814 814 1082 826
rect 1134 814 1252 866
rect 1304 814 1422 866
rect 1474 814 1742 866
rect 1894 662 1940 1894
rect 2092 1730 2360 1742
rect 2092 1696 2104 1730
rect 2138 1696 2360 1730
rect 2092 1690 2360 1696
rect 2412 1690 2530 1742
rect 2582 1690 2700 1742
rect 2752 1690 3020 1742
rect 2092 932 2144 1690
rect 2222 1606 2890 1618
rect 2222 950 2228 1606
rect 2884 950 2890 1606
rect 2222 938 2890 950
rect 2092 898 2104 932
rect 2138 898 2144 932
rect 2092 866 2144 898
rect 2968 932 3020 1690
rect 2968 898 2974 932
rect 3008 898 3020 932
rect 2968 866 3020 898
rect 2092 860 2360 866
rect 2092 826 2104 860
rect 2138 826 2360 860
rect 2092 814 2360 826
rect 2412 814 2530 866
rect 2582 814 2700 866
rect 2752 814 3020 866
rect 3172 662 3224 1894
rect -668 656 3224 662
rect -668 622 -584 656
rect -550 622 694 656
rect 728 622 1972 656
rect 2006 622 3224 656
rect -668 616 3224 622
rect -668 -550 -616 616
rect -464 452 -196 464
rect -464 418 -452 452
rect -418 418 -196 452
rect -464 412 -196 418
rect -144 412 -26 464
rect 26 412 144 464
rect 196 412 464 464
rect -464 -346 -412 412
rect -334 328 334 340
rect -334 -328 -328 328
rect 328 -328 334 328
rect -334 -340 334 -328
rect -464 -380 -452 -346
rect -418 -380 -412 -346
rect -464 -412 -412 -380
rect 412 -346 464 412
rect 412 -380 418 -346
rect 452 -380 464 -346
rect 412 -412 464 -380
rect -464 -418 -196 -412
rect -464 -452 -452 -418
rect -418 -452 -196 -418
rect -464 -464 -196 -452
rect -144 -464 -26 -412
rect 26 -464 144 -412
rect 196 -464 464 -412
rect -668 -584 -656 -550
rect -622 -584 -616 -550
rect -668 -616 -616 -584
rect 616 -550 662 616
rect 814 452 1082 464
rect 814 418 826 452
rect 860 418 1082 452
rect 814 412 1082 418
rect 1134 412 1252 464
rect 1304 412 1422 464
rect 1474 412 1742 464
rect 814 -346 866 412
rect 944 328 1612 340
rect 944 -328 950 328
rect 1606 -328 1612 328
rect 944 -340 1612 -328
rect 814 -380 826 -346
rect 860 -380 866 -346
rect 814 -412 866 -380
rect 1690 -346 1742 412
rect 1690 -380 1696 -346
rect 1730 -380 1742 -346
rect 1690 -412 1742 -380
rect 814 -418 1082 -412
rect 814 -452 826 -418
rect 860 -452 1082 -418
rect 814 -464 1082 -452
rect 1134 -464 1252 -412
rect 1304 -464 1422 -412
rect 1474 -464 1742 -412
rect 616 -584 622 -550
rect 656 -584 662 -550
rect 616 -616 662 -584
rect 1894 -550 1940 616
rect 2092 452 2360 464
rect 2092 418 2104 452
rect 2138 418 2360 452
rect 2092 412 2360 418
rect 2412 412 2530 464
rect 2582 412 2700 464
rect 2752 412 3020 464
rect 2092 -346 2144 412
rect 2222 328 2890 340
rect 2222 -328 2228 328
rect 2884 -328 2890 328
rect 2222 -340 2890 -328
rect 2092 -380 2104 -346
rect 2138 -380 2144 -346
rect 2092 -412 2144 -380
rect 2968 -346 3020 412
rect 2968 -380 2974 -346
rect 3008 -380 3020 -346
rect 2968 -412 3020 -380
rect 2092 -418 2360 -412
rect 2092 -452 2104 -418
rect 2138 -452 2360 -418
rect 2092 -464 2360 -452
rect 2412 -464 2530 -412
rect 2582 -464 2700 -412
rect 2752 -464 3020 -412
rect 1894 -584 1900 -550
rect 1934 -584 1940 -550
rect 1894 -616 1940 -584
rect 3172 -550 3224 616
rect 3172 -584 3178 -550
rect 3212 -584 3224 -550
rect 3172 -616 3224 -584
rect -668 -622 3224 -616
rect -668 -656 -656 -622
rect -622 -656 3178 -622
rect 3212 -656 3224 -622
rect -668 -668 3224 -656
<< via1 >>
rect -196 2968 -144 3020
rect -26 2968 26 3020
rect 144 2968 196 3020
rect -196 2700 -144 2752
rect -26 2700 26 2752
rect 144 2700 196 2752
rect -196 2092 -144 2144
rect -26 2092 26 2144
rect 144 2092 196 2144
rect 1082 2968 1134 3020
rect 1252 2968 1304 3020
rect 1422 2968 1474 3020
rect 1082 2360 1134 2412
rect 1252 2360 1304 2412
rect 1422 2360 1474 2412
rect 1082 2092 1134 2144
rect 1252 2092 1304 2144
rect 1422 2092 1474 2144
rect 2360 2968 2412 3020
rect 2530 2968 2582 3020
rect 2700 2968 2752 3020
rect 2360 2700 2412 2752
rect 2530 2700 2582 2752
rect 2700 2700 2752 2752
rect 2360 2092 2412 2144
rect 2530 2092 2582 2144
rect 2700 2092 2752 2144
rect -196 1690 -144 1742
rect -26 1690 26 1742
rect 144 1690 196 1742
rect -196 1082 -144 1134
rect -26 1082 26 1134
rect 144 1082 196 1134
rect -196 814 -144 866
rect -26 814 26 866
rect 144 814 196 866
rect 1082 1690 1134 1742
rect 1252 1690 1304 1742
rect 1422 1690 1474 1742
rect 1082 814 1134 866
rect 1252 814 1304 866
rect 1422 814 1474 866
rect 2360 1690 2412 1742
rect 2530 1690 2582 1742
rect 2700 1690 2752 1742
rect 2360 1082 2412 1134
rect 2530 1082 2582 1134
rect 2700 1082 2752 1134
rect 2360 814 2412 866
rect 2530 814 2582 866
rect 2700 814 2752 866
rect -196 412 -144 464
rect -26 412 26 464
rect 144 412 196 464
rect -196 144 -144 196
rect -26 144 26 196
rect 144 144 196 196
rect -196 -464 -144 -412
rect -26 -464 26 -412
rect 144 -464 196 -412
rect 1082 412 1134 464
rect 1252 412 1304 464
rect 1422 412 1474 464
rect 1082 -196 1134 -144
rect 1252 -196 1304 -144
rect 1422 -196 1474 -144
rect 1082 -464 1134 -412
rect 1252 -464 1304 -412
rect 1422 -464 1474 -412
rect 2360 412 2412 464
rect 2530 412 2582 464
rect 2700 412 2752 464
rect 2360 144 2412 196
rect 2530 144 2582 196
rect 2700 144 2752 196
rect 2360 -464 2412 -412
rect 2530 -464 2582 -412
rect 2700 -464 2752 -412
<< metal2 >>
rect -1040 3022 3596 3026
rect -1040 2966 -1028 3022
rect -972 3020 3528 3022
rect -972 2968 -196 3020
rect -144 2968 -26 3020
rect 26 2968 144 3020
rect 196 2968 1082 3020
rect 1134 2968 1252 3020
rect 1304 2968 1422 3020
rect 1474 2968 2360 3020
rect 2412 2968 2530 3020
rect 2582 2968 2700 3020
rect 2752 2968 3528 3020
rect -972 2966 3528 2968
rect 3584 2966 3596 3022
rect -1040 2962 3596 2966
rect -880 2754 3236 2758
rect -880 2698 -868 2754
rect -812 2752 3236 2754
rect -812 2700 -196 2752
rect -144 2700 -26 2752
rect 26 2700 144 2752
rect 196 2700 2360 2752
rect 2412 2700 2530 2752
rect 2582 2700 2700 2752
rect 2752 2700 3236 2752
rect -812 2698 3236 2700
rect -880 2694 3236 2698
rect -680 2414 3436 2418
rect -680 2412 3368 2414
rect -680 2360 1082 2412
rect 1134 2360 1252 2412
rect 1304 2360 1422 2412
rect 1474 2360 3368 2412
rect -680 2358 3368 2360
rect 3424 2358 3436 2414
rect -680 2354 3436 2358
rect -1040 2146 3596 2150
rect -1040 2090 -1028 2146
rect -972 2144 3528 2146
rect -972 2092 -196 2144
rect -144 2092 -26 2144
rect 26 2092 144 2144
rect 196 2092 1082 2144
rect 1134 2092 1252 2144
rect 1304 2092 1422 2144
rect 1474 2092 2360 2144
rect 2412 2092 2530 2144
rect 2582 2092 2700 2144
rect 2752 2092 3528 2144
rect -972 2090 3528 2092
rect 3584 2090 3596 2146
rect -1040 2086 3596 2090
rect -1040 1744 3596 1748
rect -1040 1688 -1028 1744
rect -972 1742 3528 1744
rect -972 1690 -196 1742
rect -144 1690 -26 1742
rect 26 1690 144 1742
rect 196 1690 1082 1742
rect 1134 1690 1252 1742
rect 1304 1690 1422 1742
rect 1474 1690 2360 1742
rect 2412 1690 2530 1742
rect 2582 1690 2700 1742
rect 2752 1690 3528 1742
rect -972 1688 3528 1690
rect 3584 1688 3596 1744
rect -1040 1684 3596 1688
rect -880 1476 3236 1480
rect -880 1420 -868 1476
rect -812 1420 3236 1476
rect -880 1416 3236 1420
rect -680 1136 3436 1140
rect -680 1134 3368 1136
rect -680 1082 -196 1134
rect -144 1082 -26 1134
rect 26 1082 144 1134
rect 196 1082 2360 1134
rect 2412 1082 2530 1134
rect 2582 1082 2700 1134
rect 2752 1082 3368 1134
rect -680 1080 3368 1082
rect 3424 1080 3436 1136
rect -680 1076 3436 1080
rect -1040 868 3596 872
rect -1040 812 -1028 868
rect -972 866 3528 868
rect -972 814 -196 866
rect -144 814 -26 866
rect 26 814 144 866
rect 196 814 1082 866
rect 1134 814 1252 866
rect 1304 814 1422 866
rect 1474 814 2360 866
rect 2412 814 2530 866
rect 2582 814 2700 866
rect 2752 814 3528 866
rect -972 812 3528 814
rect 3584 812 3596 868
rect -1040 808 3596 812
rect -1040 466 3596 470
rect -1040 410 -1028 466
rect -972 464 3528 466
rect -972 412 -196 464
rect -144 412 -26 464
rect 26 412 144 464
rect 196 412 1082 464
rect 1134 412 1252 464
rect 1304 412 1422 464
rect 1474 412 2360 464
rect 2412 412 2530 464
rect 2582 412 2700 464
rect 2752 412 3528 464
rect -972 410 3528 412
rect 3584 410 3596 466
rect -1040 406 3596 410
rect -880 198 3236 202
rect -880 142 -868 198
rect -812 196 3236 198
rect -812 144 -196 196
rect -144 144 -26 196
rect 26 144 144 196
rect 196 144 2360 196
rect 2412 144 2530 196
rect 2582 144 2700 196
rect 2752 144 3236 196
rect -812 142 3236 144
rect -880 138 3236 142
rect -680 -142 3436 -138
rect -680 -144 3368 -142
rect -680 -196 1082 -144
rect 1134 -196 1252 -144
rect 1304 -196 1422 -144
rect 1474 -196 3368 -144
rect -680 -198 3368 -196
rect 3424 -198 3436 -142
rect -680 -202 3436 -198
rect -1040 -410 3596 -406
rect -1040 -466 -1028 -410
rect -972 -412 3528 -410
rect -972 -464 -196 -412
rect -144 -464 -26 -412
rect 26 -464 144 -412
rect 196 -464 1082 -412
rect 1134 -464 1252 -412
rect 1304 -464 1422 -412
rect 1474 -464 2360 -412
rect 2412 -464 2530 -412
rect 2582 -464 2700 -412
rect 2752 -464 3528 -412
rect -972 -466 3528 -464
rect 3584 -466 3596 -410
rect -1040 -470 3596 -466
<< via2 >>
rect -1028 2966 -972 3022
rect 3528 2966 3584 3022
rect -868 2698 -812 2754
rect 3368 2358 3424 2414
rect -1028 2090 -972 2146
rect 3528 2090 3584 2146
rect -1028 1688 -972 1744
rect 3528 1688 3584 1744
rect -868 1420 -812 1476
rect 3368 1080 3424 1136
rect -1028 812 -972 868
rect 3528 812 3584 868
rect -1028 410 -972 466
rect 3528 410 3584 466
rect -868 142 -812 198
rect 3368 -198 3424 -142
rect -1028 -466 -972 -410
rect 3528 -466 3584 -410
<< metal3 >>
rect -1033 3022 -967 3027
rect -1033 2966 -1028 3022
rect -972 2966 -967 3022
rect -1033 2146 -967 2966
rect 3523 3022 3589 3027
rect 3523 2966 3528 3022
rect 3584 2966 3589 3022
rect -1033 2090 -1028 2146
rect -972 2090 -967 2146
rect -1033 1744 -967 2090
rect -1033 1688 -1028 1744
rect -972 1688 -967 1744
rect -1033 868 -967 1688
rect -1033 812 -1028 868
rect -972 812 -967 868
rect -1033 466 -967 812
rect -1033 410 -1028 466
rect -972 410 -967 466
rect -1033 -410 -967 410
rect -873 2754 -807 2759
rect -873 2698 -868 2754
rect -812 2698 -807 2754
rect -873 1476 -807 2698
rect -873 1420 -868 1476
rect -812 1420 -807 1476
rect -873 198 -807 1420
rect -873 142 -868 198
rect -812 142 -807 198
rect -873 137 -807 142
rect 3363 2414 3429 2419
rect 3363 2358 3368 2414
rect 3424 2358 3429 2414
rect 3363 1136 3429 2358
rect 3363 1080 3368 1136
rect 3424 1080 3429 1136
rect 3363 -142 3429 1080
rect 3363 -198 3368 -142
rect 3424 -198 3429 -142
rect 3363 -203 3429 -198
rect 3523 2146 3589 2966
rect 3523 2090 3528 2146
rect 3584 2090 3589 2146
rect 3523 1744 3589 2090
rect 3523 1688 3528 1744
rect 3584 1688 3589 1744
rect 3523 868 3589 1688
rect 3523 812 3528 868
rect 3584 812 3589 868
rect 3523 466 3589 812
rect 3523 410 3528 466
rect 3584 410 3589 466
rect -1033 -466 -1028 -410
rect -972 -466 -967 -410
rect -1033 -471 -967 -466
rect 3523 -410 3589 410
rect 3523 -466 3528 -410
rect 3584 -466 3589 -410
rect 3523 -471 3589 -466
<< labels >>
flabel metal1 1178 3172 1378 3218 0 FreeSans 320 0 0 0 vss
port 1 nsew ground bidirectional
flabel metal3 -873 1218 -807 1338 0 FreeSans 320 0 0 0 ea
port 2 nsew signal bidirectional
flabel metal3 3363 1218 3429 1338 0 FreeSans 320 0 0 0 eb
port 3 nsew signal bidirectional
flabel metal3 -1033 1218 -967 1338 0 FreeSans 320 0 0 0 base
port 4 nsew signal bidirectional
<< end >>
