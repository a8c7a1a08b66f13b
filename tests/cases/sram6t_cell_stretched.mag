magic
tech sky130A
magscale 1 2
timestamp 1798210746
<< nwell >>
rect 237 -61 605 275
<< nmos >>
rect 71 144 169 174
rect 673 144 771 174
rect 71 40 169 70
rect 673 40 771 70
<< pmos >>
rect 485 144 569 174
rect 273 40 357 70
<< ndiff >>
rect 71 231 169 239
rect 71 197 96 231
rect 130 197 169 231
rect 71 174 169 197
rect 71 129 169 144
rect 673 231 771 239
rect 673 197 712 231
rect 746 197 771 231
rect 673 174 771 197
rect 71 95 96 129
rect 130 95 169 129
rect 71 70 169 95
rect 673 129 771 144
rect 673 95 712 129
rect 746 95 771 129
rect 71 17 169 40
rect 71 -17 96 17
rect 130 -17 169 17
rect 71 -25 169 -17
rect 673 70 771 95
rect 673 17 771 40
rect 673 -17 712 17
rect 746 -17 771 17
rect 673 -25 771 -17
<< pdiff >>
rect 485 231 569 239
rect 485 197 510 231
rect 544 197 569 231
rect 485 174 569 197
rect 273 129 357 137
rect 273 95 298 129
rect 332 95 357 129
rect 273 70 357 95
rect 485 129 569 144
rect 485 95 510 129
rect 544 95 569 129
rect 485 87 569 95
rect 273 17 357 40
rect 273 -17 298 17
rect 332 -17 357 17
rect 273 -25 357 -17
<< ndiffc >>
rect 96 197 130 231
rect 712 197 746 231
rect 96 95 130 129
rect 712 95 746 129
rect 96 -17 130 17
rect 712 -17 746 17
<< pdiffc >>
rect 510 197 544 231
rect 298 95 332 129
rect 510 95 544 129
rect 298 -17 332 17
<< psubdiff >>
rect -17 17 17 42
rect -17 -42 17 -17
<< nsubdiff >>
rect 273 197 298 231
rect 332 197 357 231
rect 485 -17 510 17
rect 544 -17 569 17
<< psubdiffcont >>
rect -17 -17 17 17
<< nsubdiffcont >>
rect 298 197 332 231
rect 510 -17 544 17
<< poly >>
rect -33 176 33 186
rect -33 142 -17 176
rect 17 174 33 176
rect 388 177 454 187
rect 17 144 71 174
rect 169 144 195 174
rect 17 142 33 144
rect -33 132 33 142
rect 388 143 404 177
rect 438 174 454 177
rect 438 144 485 174
rect 569 144 673 174
rect 771 144 797 174
rect 438 143 454 144
rect 388 133 454 143
rect 388 71 454 91
rect 388 70 404 71
rect 45 40 71 70
rect 169 40 273 70
rect 357 40 404 70
rect 388 37 404 40
rect 438 37 454 71
rect 793 72 859 92
rect 793 70 809 72
rect 647 40 673 70
rect 771 40 809 70
rect 388 27 454 37
rect 793 38 809 40
rect 843 38 859 72
rect 793 28 859 38
<< polycont >>
rect -17 142 17 176
rect 404 143 438 177
rect 404 37 438 71
rect 809 38 843 72
<< locali >>
rect 80 197 96 231
rect 130 197 160 231
rect 282 197 298 231
rect 332 197 348 231
rect 494 197 510 231
rect 544 197 560 231
rect 696 197 712 231
rect 746 197 762 231
rect -17 176 17 192
rect 388 163 404 177
rect 282 143 404 163
rect 438 143 454 177
rect 282 129 454 143
rect 80 95 96 129
rect 130 95 298 129
rect 332 95 348 129
rect 494 95 510 129
rect 544 95 712 129
rect 746 95 762 129
rect 388 71 560 95
rect 388 37 404 71
rect 438 51 560 71
rect 438 37 454 51
rect 809 22 843 38
rect -33 -17 -17 17
rect 17 -17 96 17
rect 130 -17 160 17
rect 282 -17 298 17
rect 332 -17 348 17
rect 494 -17 510 17
rect 544 -17 560 17
rect 696 -17 712 17
rect 746 -17 762 17
<< viali >>
rect 96 197 130 231
rect 298 197 332 231
rect 510 197 544 231
rect 712 197 746 231
rect -17 142 17 154
rect -17 120 17 142
rect 809 72 843 104
rect 809 60 843 72
rect -17 -17 17 17
rect 298 -17 332 17
rect 510 -17 544 17
rect 712 -17 746 17
<< metal1 >>
rect 81 188 87 240
rect 139 188 145 240
rect 286 231 395 240
rect 286 197 298 231
rect 332 197 395 231
rect 286 188 395 197
rect 447 231 556 240
rect 447 197 510 231
rect 544 197 556 231
rect 447 188 556 197
rect 700 231 800 240
rect 700 197 712 231
rect 746 197 800 231
rect 700 188 800 197
rect 852 188 858 240
rect -32 154 858 160
rect -32 120 -17 154
rect 17 120 858 154
rect -32 104 858 120
rect -32 60 809 104
rect 843 60 858 104
rect -32 54 858 60
rect -32 -26 -26 26
rect 26 -26 32 26
rect 286 17 395 26
rect 286 -17 298 17
rect 332 -17 395 17
rect 286 -26 395 -17
rect 447 17 556 26
rect 447 -17 510 17
rect 544 -17 556 17
rect 447 -26 556 -17
rect 697 -26 703 26
rect 755 -26 761 26
<< via1 >>
rect 87 231 139 240
rect 87 197 96 231
rect 96 197 130 231
rect 130 197 139 231
rect 87 188 139 197
rect 395 188 447 240
rect 800 188 852 240
rect -26 17 26 26
rect -26 -17 -17 17
rect -17 -17 17 17
rect 17 -17 26 17
rect -26 -26 26 -17
rect 395 -26 447 26
rect 703 17 755 26
rect 703 -17 712 17
rect 712 -17 746 17
rect 746 -17 755 17
rect 703 -26 755 -17
<< metal2 >>
rect -28 242 28 251
rect -28 26 28 186
rect -28 -26 -26 26
rect 26 -26 28 26
rect -28 -37 28 -26
rect 87 240 139 251
rect 87 -37 139 188
rect 393 240 449 251
rect 393 188 395 240
rect 447 188 449 240
rect 393 28 449 188
rect 393 -37 449 -28
rect 703 26 755 251
rect 703 -37 755 -26
rect 798 242 854 251
rect 798 -37 854 186
<< via2 >>
rect -28 186 28 242
rect 393 26 449 28
rect 393 -26 395 26
rect 395 -26 447 26
rect 447 -26 449 26
rect 393 -28 449 -26
rect 798 240 854 242
rect 798 188 800 240
rect 800 188 852 240
rect 852 188 854 240
rect 798 186 854 188
<< metal3 >>
rect -33 242 859 247
rect -33 186 -28 242
rect 28 186 798 242
rect 854 186 859 242
rect -33 181 859 186
rect -33 28 859 33
rect -33 -28 393 28
rect 449 -28 859 28
rect -33 -33 859 -28
<< labels >>
rlabel metal2 87 20 139 60 0 BL
port 1 nsew default bidirectional
rlabel metal2 393 60 449 100 0 VDD
port 4 nsew power bidirectional
rlabel metal2 703 20 755 60 0 BLB
port 2 nsew default bidirectional
rlabel metal2 -28 160 28 200 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 214 90 254 130 0 WL
port 3 nsew default input
rlabel locali 174 95 214 129 0 Q
rlabel locali 614 95 654 129 0 QB
<< properties >>
string FIXED_BBOX 0 0 826 214
<< end >>
