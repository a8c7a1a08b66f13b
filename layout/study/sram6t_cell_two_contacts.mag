magic
tech sky130A
magscale 1 2
timestamp 1798239134
<< checkpaint >>
rect -999 1502 1889 1526
rect -1288 1498 2138 1502
rect -1293 -1293 2143 1498
rect -1288 -1297 2138 -1293
rect -1277 -1302 1889 -1297
rect -999 -1321 1889 -1302
<< nwell >>
rect 261 -61 629 266
<< nmos >>
rect 71 139 155 169
rect 71 44 169 74
rect 697 131 795 161
rect 697 36 781 66
<< pmos >>
rect 509 147 593 177
rect 297 28 381 58
<< ndiff >>
rect 71 222 155 230
rect 71 188 96 222
rect 130 188 155 222
rect 71 169 155 188
rect 697 222 819 234
rect 697 188 705 222
rect 739 188 777 222
rect 811 188 819 222
rect 71 124 155 139
rect 697 176 819 188
rect 697 161 795 176
rect 71 119 169 124
rect 71 85 103 119
rect 137 85 169 119
rect 71 74 169 85
rect 697 120 795 131
rect 697 86 729 120
rect 763 86 795 120
rect 697 81 795 86
rect 71 29 169 44
rect 71 17 193 29
rect 697 66 781 81
rect 71 -17 79 17
rect 113 -17 151 17
rect 185 -17 193 17
rect 71 -29 193 -17
rect 697 17 781 36
rect 697 -17 722 17
rect 756 -17 781 17
rect 697 -25 781 -17
<< pdiff >>
rect 509 222 593 230
rect 509 188 534 222
rect 568 188 593 222
rect 509 177 593 188
rect 509 136 593 147
rect 297 103 381 111
rect 297 69 322 103
rect 356 69 381 103
rect 509 102 534 136
rect 568 102 593 136
rect 509 94 593 102
rect 297 58 381 69
rect 297 17 381 28
rect 297 -17 322 17
rect 356 -17 381 17
rect 297 -25 381 -17
<< ndiffc >>
rect 96 188 130 222
rect 705 188 739 222
rect 777 188 811 222
rect 103 85 137 119
rect 729 86 763 120
rect 79 -17 113 17
rect 151 -17 185 17
rect 722 -17 756 17
<< pdiffc >>
rect 534 188 568 222
rect 322 69 356 103
rect 534 102 568 136
rect 322 -17 356 17
<< psubdiff >>
rect -17 17 17 42
rect -17 -42 17 -17
<< nsubdiff >>
rect 297 188 322 222
rect 356 188 381 222
rect 509 -17 534 17
rect 568 -17 593 17
<< psubdiffcont >>
rect -17 -17 17 17
<< nsubdiffcont >>
rect 322 188 356 222
rect 534 -17 568 17
<< poly >>
rect -33 169 33 177
rect -33 167 71 169
rect -33 133 -17 167
rect 17 139 71 167
rect 155 139 181 169
rect 412 167 509 177
rect 17 133 33 139
rect -33 123 33 133
rect 412 133 428 167
rect 462 147 509 167
rect 593 161 664 177
rect 593 147 697 161
rect 462 133 478 147
rect 412 123 478 133
rect 45 44 71 74
rect 169 58 245 74
rect 634 131 697 147
rect 795 131 821 161
rect 412 71 478 81
rect 412 58 428 71
rect 169 44 297 58
rect 215 28 297 44
rect 381 37 428 58
rect 462 37 478 71
rect 817 72 883 82
rect 817 66 833 72
rect 381 28 478 37
rect 671 36 697 66
rect 781 38 833 66
rect 867 38 883 72
rect 781 36 883 38
rect 412 27 478 28
rect 817 28 883 36
<< polycont >>
rect -17 133 17 167
rect 428 133 462 167
rect 428 37 462 71
rect 833 38 867 72
<< locali >>
rect 705 222 811 238
rect 80 188 96 222
rect 130 188 146 222
rect 306 188 322 222
rect 356 188 372 222
rect 518 188 534 222
rect 568 188 584 222
rect 739 188 777 222
rect -17 167 17 183
rect 705 172 811 188
rect 412 153 428 167
rect 306 133 428 153
rect 462 133 478 167
rect 306 119 478 133
rect 87 85 103 119
rect 137 103 372 119
rect 137 85 322 103
rect 87 69 322 85
rect 356 69 372 103
rect 518 102 534 136
rect 568 120 779 136
rect 568 102 729 120
rect 518 86 729 102
rect 763 86 779 120
rect 518 85 779 86
rect 412 71 584 85
rect 412 37 428 71
rect 462 51 584 71
rect 462 37 478 51
rect 79 17 185 33
rect 833 22 867 38
rect -33 -17 -17 17
rect 17 -17 33 17
rect 113 -17 151 17
rect 306 -17 322 17
rect 356 -17 372 17
rect 518 -17 534 17
rect 568 -17 584 17
rect 706 -17 722 17
rect 756 -17 772 17
rect 79 -33 185 -17
<< viali >>
rect 96 188 130 222
rect 322 188 356 222
rect 534 188 568 222
rect 705 188 739 222
rect 777 188 811 222
rect -17 133 17 144
rect -17 110 17 133
rect 833 72 867 94
rect 833 60 867 72
rect -17 -17 17 17
rect 79 -17 113 17
rect 151 -17 185 17
rect 322 -17 356 17
rect 534 -17 568 17
rect 722 -17 756 17
<< metal1 >>
rect 81 179 87 231
rect 139 179 145 231
rect 310 222 419 231
rect 310 188 322 222
rect 356 188 419 222
rect 310 179 419 188
rect 471 222 580 231
rect 471 188 534 222
rect 568 188 580 222
rect 471 179 580 188
rect 693 222 824 231
rect 693 188 705 222
rect 739 188 777 222
rect 811 188 824 222
rect 693 179 824 188
rect 876 179 882 231
rect -32 144 882 150
rect -32 110 -17 144
rect 17 110 882 144
rect -32 94 882 110
rect -32 60 833 94
rect 867 60 882 94
rect -32 54 882 60
rect -32 -26 -26 26
rect 26 17 197 26
rect 26 -17 79 17
rect 113 -17 151 17
rect 185 -17 197 17
rect 26 -26 197 -17
rect 310 17 419 26
rect 310 -17 322 17
rect 356 -17 419 17
rect 310 -26 419 -17
rect 471 17 580 26
rect 471 -17 534 17
rect 568 -17 580 17
rect 471 -26 580 -17
rect 707 -26 713 26
rect 765 -26 771 26
<< via1 >>
rect 87 222 139 231
rect 87 188 96 222
rect 96 188 130 222
rect 130 188 139 222
rect 87 179 139 188
rect 419 179 471 231
rect 824 179 876 231
rect -26 17 26 26
rect -26 -17 -17 17
rect -17 -17 17 17
rect 17 -17 26 17
rect -26 -26 26 -17
rect 419 -26 471 26
rect 713 17 765 26
rect 713 -17 722 17
rect 722 -17 756 17
rect 756 -17 765 17
rect 713 -26 765 -17
<< metal2 >>
rect -28 233 28 242
rect -28 26 28 177
rect -28 -26 -26 26
rect 26 -26 28 26
rect -28 -37 28 -26
rect 87 231 139 242
rect 87 -37 139 179
rect 417 231 473 242
rect 417 179 419 231
rect 471 179 473 231
rect 417 28 473 179
rect 417 -37 473 -28
rect 713 26 765 242
rect 713 -37 765 -26
rect 822 233 878 242
rect 822 -37 878 177
<< via2 >>
rect -28 177 28 233
rect 417 26 473 28
rect 417 -26 419 26
rect 419 -26 471 26
rect 471 -26 473 26
rect 417 -28 473 -26
rect 822 231 878 233
rect 822 179 824 231
rect 824 179 876 231
rect 876 179 878 231
rect 822 177 878 179
<< metal3 >>
rect -33 233 883 238
rect -33 177 -28 233
rect 28 177 822 233
rect 878 177 883 233
rect -33 172 883 177
rect -33 28 883 33
rect -33 -28 417 28
rect 473 -28 883 28
rect -33 -33 883 -28
<< labels >>
rlabel metal2 87 20 139 60 0 BL
port 1 nsew default bidirectional
rlabel metal2 713 20 765 60 0 BLB
port 2 nsew default bidirectional
rlabel metal1 200 80 240 120 0 WL
port 3 nsew default input
rlabel metal2 417 60 473 100 0 VDD
port 4 nsew power bidirectional
rlabel metal2 -28 150 28 190 0 VSS
port 5 nsew ground bidirectional
rlabel locali 170 69 210 103 0 Q
rlabel locali 624 102 664 136 0 QB
<< properties >>
string FIXED_BBOX 0 0 850 205
<< end >>
