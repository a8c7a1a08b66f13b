magic
tech sky130A
magscale 1 2
timestamp 1798199046
<< nwell >>
rect 223 -61 591 265
<< nmos >>
rect 71 134 155 164
rect 659 134 743 164
rect 71 40 155 70
rect 659 40 743 70
<< pmos >>
rect 471 134 555 164
rect 259 40 343 70
<< ndiff >>
rect 71 221 155 229
rect 71 187 96 221
rect 130 187 155 221
rect 71 164 155 187
rect 71 119 155 134
rect 659 221 743 229
rect 659 187 684 221
rect 718 187 743 221
rect 659 164 743 187
rect 71 85 96 119
rect 130 85 155 119
rect 71 70 155 85
rect 659 119 743 134
rect 659 85 684 119
rect 718 85 743 119
rect 71 17 155 40
rect 71 -17 96 17
rect 130 -17 155 17
rect 71 -25 155 -17
rect 659 70 743 85
rect 659 17 743 40
rect 659 -17 684 17
rect 718 -17 743 17
rect 659 -25 743 -17
<< pdiff >>
rect 471 221 555 229
rect 471 187 496 221
rect 530 187 555 221
rect 471 164 555 187
rect 259 119 343 127
rect 259 85 284 119
rect 318 85 343 119
rect 259 70 343 85
rect 471 119 555 134
rect 471 85 496 119
rect 530 85 555 119
rect 471 77 555 85
rect 259 17 343 40
rect 259 -17 284 17
rect 318 -17 343 17
rect 259 -25 343 -17
<< ndiffc >>
rect 96 187 130 221
rect 684 187 718 221
rect 96 85 130 119
rect 684 85 718 119
rect 96 -17 130 17
rect 684 -17 718 17
<< pdiffc >>
rect 496 187 530 221
rect 284 85 318 119
rect 496 85 530 119
rect 284 -17 318 17
<< psubdiff >>
rect -17 17 17 42
rect -17 -42 17 -17
<< nsubdiff >>
rect 259 187 284 221
rect 318 187 343 221
rect 471 -17 496 17
rect 530 -17 555 17
<< psubdiffcont >>
rect -17 -17 17 17
<< nsubdiffcont >>
rect 284 187 318 221
rect 496 -17 530 17
<< poly >>
rect -33 166 33 176
rect -33 132 -17 166
rect 17 164 33 166
rect 374 167 440 177
rect 17 134 71 164
rect 155 134 181 164
rect 17 132 33 134
rect -33 122 33 132
rect 374 133 390 167
rect 424 164 440 167
rect 424 134 471 164
rect 555 134 659 164
rect 743 134 769 164
rect 424 133 440 134
rect 374 123 440 133
rect 374 71 440 81
rect 374 70 390 71
rect 45 40 71 70
rect 155 40 259 70
rect 343 40 390 70
rect 374 37 390 40
rect 424 37 440 71
rect 765 72 831 82
rect 765 70 781 72
rect 633 40 659 70
rect 743 40 781 70
rect 374 27 440 37
rect 765 38 781 40
rect 815 38 831 72
rect 765 28 831 38
<< polycont >>
rect -17 132 17 166
rect 390 133 424 167
rect 390 37 424 71
rect 781 38 815 72
<< locali >>
rect 80 187 96 221
rect 130 187 146 221
rect 268 187 284 221
rect 318 187 334 221
rect 480 187 496 221
rect 530 187 546 221
rect 668 187 684 221
rect 718 187 734 221
rect -17 166 17 182
rect 374 153 390 167
rect 268 133 390 153
rect 424 133 440 167
rect 268 119 440 133
rect 80 85 96 119
rect 130 85 284 119
rect 318 85 334 119
rect 480 85 496 119
rect 530 85 684 119
rect 718 85 734 119
rect 374 71 546 85
rect 374 37 390 71
rect 424 51 546 71
rect 424 37 440 51
rect 781 22 815 38
rect -33 -17 -17 17
rect 17 -17 96 17
rect 130 -17 146 17
rect 268 -17 284 17
rect 318 -17 334 17
rect 480 -17 496 17
rect 530 -17 546 17
rect 668 -17 684 17
rect 718 -17 734 17
<< viali >>
rect 96 187 130 221
rect 284 187 318 221
rect 496 187 530 221
rect 684 187 718 221
rect -17 132 17 144
rect -17 110 17 132
rect 781 72 815 94
rect 781 60 815 72
rect -17 -17 17 17
rect 284 -17 318 17
rect 496 -17 530 17
rect 684 -17 718 17
<< metal1 >>
rect 81 178 87 230
rect 139 178 145 230
rect 272 221 381 230
rect 272 187 284 221
rect 318 187 381 221
rect 272 178 381 187
rect 433 221 542 230
rect 433 187 496 221
rect 530 187 542 221
rect 433 178 542 187
rect 672 221 772 230
rect 672 187 684 221
rect 718 187 772 221
rect 672 178 772 187
rect 824 178 830 230
rect -32 144 830 150
rect -32 110 -17 144
rect 17 110 830 144
rect -32 94 830 110
rect -32 60 781 94
rect 815 60 830 94
rect -32 54 830 60
rect -32 -26 -26 26
rect 26 -26 32 26
rect 272 17 381 26
rect 272 -17 284 17
rect 318 -17 381 17
rect 272 -26 381 -17
rect 433 17 542 26
rect 433 -17 496 17
rect 530 -17 542 17
rect 433 -26 542 -17
rect 669 -26 675 26
rect 727 -26 733 26
<< via1 >>
rect 87 221 139 230
rect 87 187 96 221
rect 96 187 130 221
rect 130 187 139 221
rect 87 178 139 187
rect 381 178 433 230
rect 772 178 824 230
rect -26 17 26 26
rect -26 -17 -17 17
rect -17 -17 17 17
rect 17 -17 26 17
rect -26 -26 26 -17
rect 381 -26 433 26
rect 675 17 727 26
rect 675 -17 684 17
rect 684 -17 718 17
rect 718 -17 727 17
rect 675 -26 727 -17
<< metal2 >>
rect -28 232 28 241
rect -28 26 28 176
rect -28 -26 -26 26
rect 26 -26 28 26
rect -28 -37 28 -26
rect 87 230 139 241
rect 87 -37 139 178
rect 379 230 435 241
rect 379 178 381 230
rect 433 178 435 230
rect 379 28 435 178
rect 379 -37 435 -28
rect 675 26 727 241
rect 675 -37 727 -26
rect 770 232 826 241
rect 770 -37 826 176
<< via2 >>
rect -28 176 28 232
rect 379 26 435 28
rect 379 -26 381 26
rect 381 -26 433 26
rect 433 -26 435 26
rect 379 -28 435 -26
rect 770 230 826 232
rect 770 178 772 230
rect 772 178 824 230
rect 824 178 826 230
rect 770 176 826 178
<< metal3 >>
rect -33 232 831 237
rect -33 176 -28 232
rect 28 176 770 232
rect 826 176 831 232
rect -33 171 831 176
rect -33 28 831 33
rect -33 -28 379 28
rect 435 -28 831 28
rect -33 -33 831 -28
<< labels >>
rlabel metal2 87 20 139 60 0 BL
port 1 nsew default bidirectional
rlabel metal2 675 20 727 60 0 BLB
port 2 nsew default bidirectional
rlabel metal1 200 80 240 120 0 WL
port 3 nsew default input
rlabel metal2 379 60 435 100 0 VDD
port 4 nsew power bidirectional
rlabel metal2 -28 150 28 190 0 VSS
port 5 nsew ground bidirectional
rlabel locali 160 85 200 119 0 Q
rlabel locali 600 85 640 119 0 QB
<< properties >>
string FIXED_BBOX 0 0 798 204
<< end >>
