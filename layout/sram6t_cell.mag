magic
tech sky130A
magscale 1 2
timestamp 1798238789
<< nwell >>
rect 237 -61 605 266
<< nmos >>
rect 71 135 155 165
rect 673 147 771 177
rect 71 28 169 58
rect 673 40 757 70
<< pmos >>
rect 485 147 569 177
rect 273 28 357 58
<< ndiff >>
rect 71 222 155 230
rect 71 188 96 222
rect 130 188 155 222
rect 71 165 155 188
rect 673 222 771 230
rect 673 188 705 222
rect 739 188 771 222
rect 673 177 771 188
rect 71 108 155 135
rect 71 103 169 108
rect 71 69 103 103
rect 137 69 169 103
rect 71 58 169 69
rect 673 136 771 147
rect 673 102 705 136
rect 739 102 771 136
rect 673 97 771 102
rect 673 70 757 97
rect 71 17 169 28
rect 71 -17 103 17
rect 137 -17 169 17
rect 71 -25 169 -17
rect 673 17 757 40
rect 673 -17 698 17
rect 732 -17 757 17
rect 673 -25 757 -17
<< pdiff >>
rect 485 222 569 230
rect 485 188 510 222
rect 544 188 569 222
rect 485 177 569 188
rect 485 136 569 147
rect 273 103 357 111
rect 273 69 298 103
rect 332 69 357 103
rect 485 102 510 136
rect 544 102 569 136
rect 485 94 569 102
rect 273 58 357 69
rect 273 17 357 28
rect 273 -17 298 17
rect 332 -17 357 17
rect 273 -25 357 -17
<< ndiffc >>
rect 96 188 130 222
rect 705 188 739 222
rect 103 69 137 103
rect 705 102 739 136
rect 103 -17 137 17
rect 698 -17 732 17
<< pdiffc >>
rect 510 188 544 222
rect 298 69 332 103
rect 510 102 544 136
rect 298 -17 332 17
<< psubdiff >>
rect -17 17 17 42
rect -17 -42 17 -17
<< nsubdiff >>
rect 273 188 298 222
rect 332 188 357 222
rect 485 -17 510 17
rect 544 -17 569 17
<< psubdiffcont >>
rect -17 -17 17 17
<< nsubdiffcont >>
rect 298 188 332 222
rect 510 -17 544 17
<< poly >>
rect -33 167 33 177
rect -33 133 -17 167
rect 17 165 33 167
rect 388 167 485 177
rect 17 135 71 165
rect 155 135 181 165
rect 17 133 33 135
rect -33 123 33 133
rect 388 133 404 167
rect 438 147 485 167
rect 569 147 673 177
rect 771 147 797 177
rect 438 133 454 147
rect 388 123 454 133
rect 388 71 454 81
rect 388 58 404 71
rect 45 28 71 58
rect 169 28 273 58
rect 357 37 404 58
rect 438 37 454 71
rect 793 72 859 82
rect 793 70 809 72
rect 647 40 673 70
rect 757 40 809 70
rect 357 28 454 37
rect 388 27 454 28
rect 793 38 809 40
rect 843 38 859 72
rect 793 28 859 38
<< polycont >>
rect -17 133 17 167
rect 404 133 438 167
rect 404 37 438 71
rect 809 38 843 72
<< locali >>
rect 80 188 96 222
rect 130 188 146 222
rect 282 188 298 222
rect 332 188 348 222
rect 494 188 510 222
rect 544 188 560 222
rect 689 188 705 222
rect 739 188 755 222
rect -17 167 17 183
rect 388 153 404 167
rect 282 133 404 153
rect 438 133 454 167
rect 282 119 454 133
rect 282 103 348 119
rect 87 69 103 103
rect 137 69 298 103
rect 332 69 348 103
rect 494 102 510 136
rect 544 102 705 136
rect 739 102 755 136
rect 494 85 560 102
rect 388 71 560 85
rect 388 37 404 71
rect 438 51 560 71
rect 438 37 454 51
rect 809 22 843 38
rect -33 -17 -17 17
rect 17 -17 33 17
rect 87 -17 103 17
rect 137 -17 153 17
rect 282 -17 298 17
rect 332 -17 348 17
rect 494 -17 510 17
rect 544 -17 560 17
rect 682 -17 698 17
rect 732 -17 748 17
<< viali >>
rect 96 188 130 222
rect 298 188 332 222
rect 510 188 544 222
rect 705 188 739 222
rect -17 133 17 144
rect -17 110 17 133
rect 809 72 843 94
rect 809 60 843 72
rect -17 -17 17 17
rect 103 -17 137 17
rect 298 -17 332 17
rect 510 -17 544 17
rect 698 -17 732 17
<< metal1 >>
rect 81 179 87 231
rect 139 179 145 231
rect 286 222 395 231
rect 286 188 298 222
rect 332 188 395 222
rect 286 179 395 188
rect 447 222 556 231
rect 447 188 510 222
rect 544 188 556 222
rect 447 179 556 188
rect 693 222 800 231
rect 693 188 705 222
rect 739 188 800 222
rect 693 179 800 188
rect 852 179 858 231
rect -32 144 858 150
rect -32 110 -17 144
rect 17 110 858 144
rect -32 94 858 110
rect -32 60 809 94
rect 843 60 858 94
rect -32 54 858 60
rect -32 -26 -26 26
rect 26 17 153 26
rect 26 -17 103 17
rect 137 -17 153 17
rect 26 -26 153 -17
rect 286 17 395 26
rect 286 -17 298 17
rect 332 -17 395 17
rect 286 -26 395 -17
rect 447 17 556 26
rect 447 -17 510 17
rect 544 -17 556 17
rect 447 -26 556 -17
rect 683 -26 689 26
rect 741 -26 747 26
<< via1 >>
rect 87 222 139 231
rect 87 188 96 222
rect 96 188 130 222
rect 130 188 139 222
rect 87 179 139 188
rect 395 179 447 231
rect 800 179 852 231
rect -26 17 26 26
rect -26 -17 -17 17
rect -17 -17 17 17
rect 17 -17 26 17
rect -26 -26 26 -17
rect 395 -26 447 26
rect 689 17 741 26
rect 689 -17 698 17
rect 698 -17 732 17
rect 732 -17 741 17
rect 689 -26 741 -17
<< metal2 >>
rect -28 233 28 242
rect -28 26 28 177
rect -28 -26 -26 26
rect 26 -26 28 26
rect -28 -37 28 -26
rect 87 231 139 242
rect 87 -37 139 179
rect 393 231 449 242
rect 393 179 395 231
rect 447 179 449 231
rect 393 28 449 179
rect 393 -37 449 -28
rect 689 26 741 242
rect 689 -37 741 -26
rect 798 233 854 242
rect 798 -37 854 177
<< via2 >>
rect -28 177 28 233
rect 393 26 449 28
rect 393 -26 395 26
rect 395 -26 447 26
rect 447 -26 449 26
rect 393 -28 449 -26
rect 798 231 854 233
rect 798 179 800 231
rect 800 179 852 231
rect 852 179 854 231
rect 798 177 854 179
<< metal3 >>
rect -33 233 859 238
rect -33 177 -28 233
rect 28 177 798 233
rect 854 177 859 233
rect -33 172 859 177
rect -33 28 859 33
rect -33 -28 393 28
rect 449 -28 859 28
rect -33 -33 859 -28
<< labels >>
rlabel metal2 87 20 139 60 0 BL
port 1 nsew default bidirectional
rlabel metal2 689 20 741 60 0 BLB
port 2 nsew default bidirectional
rlabel metal1 200 80 240 120 0 WL
port 3 nsew default input
rlabel metal2 393 60 449 100 0 VDD
port 4 nsew power bidirectional
rlabel metal2 -28 150 28 190 0 VSS
port 5 nsew ground bidirectional
rlabel locali 170 69 210 103 0 Q
rlabel locali 600 102 640 136 0 QB
<< properties >>
string FIXED_BBOX 0 0 826 205
<< end >>
