magic
tech sky130A
magscale 1 2
timestamp 1798300000
<< nwell >>
rect 396 -61 764 321
<< nmos >>
rect 71 114 155 144
rect 832 40 916 70
rect 71 28 155 58
rect 832 147 916 177
rect 209 28 328 58
rect 209 191 328 221
<< pmos >>
rect 644 147 728 177
rect 432 28 516 58
<< ndiff >>
rect 71 277 155 285
rect 71 243 96 277
rect 130 243 155 277
rect 71 144 155 243
rect 71 103 155 114
rect 71 69 103 103
rect 137 69 155 103
rect 71 58 155 69
rect 71 17 155 28
rect 71 -17 103 17
rect 137 -17 155 17
rect 71 -25 155 -17
rect 832 277 916 285
rect 832 243 864 277
rect 898 243 916 277
rect 832 177 916 243
rect 832 136 916 147
rect 832 102 864 136
rect 898 102 916 136
rect 832 70 916 102
rect 832 17 916 40
rect 832 -17 857 17
rect 891 -17 916 17
rect 832 -25 916 -17
rect 209 277 328 289
rect 209 243 217 277
rect 251 243 285 277
rect 319 243 328 277
rect 209 221 328 243
rect 209 174 328 191
rect 209 140 251 174
rect 285 140 328 174
rect 209 58 328 140
rect 209 17 328 28
rect 209 -17 217 17
rect 251 -17 285 17
rect 319 -17 328 17
rect 209 -29 328 -17
<< pdiff >>
rect 644 277 728 285
rect 644 243 669 277
rect 703 243 728 277
rect 644 177 728 243
rect 644 136 728 147
rect 644 102 669 136
rect 703 102 728 136
rect 644 94 728 102
rect 432 103 516 111
rect 432 69 457 103
rect 491 69 516 103
rect 432 58 516 69
rect 432 17 516 28
rect 432 -17 457 17
rect 491 -17 516 17
rect 432 -25 516 -17
<< ndiffc >>
rect 96 243 130 277
rect 864 243 898 277
rect 103 69 137 103
rect 864 102 898 136
rect 103 -17 137 17
rect 857 -17 891 17
rect 217 243 251 277
rect 285 243 319 277
rect 251 140 285 174
rect 217 -17 251 17
rect 285 -17 319 17
<< pdiffc >>
rect 669 243 703 277
rect 457 69 491 103
rect 669 102 703 136
rect 457 -17 491 17
<< psubdiff >>
rect -17 17 17 42
rect -17 -42 17 -17
<< nsubdiff >>
rect 438 243 463 277
rect 497 243 522 277
rect 644 -17 669 17
rect 703 -17 728 17
<< psubdiffcont >>
rect -17 -17 17 17
<< nsubdiffcont >>
rect 463 243 497 277
rect 669 -17 703 17
<< poly >>
rect -33 146 33 156
rect -33 112 -17 146
rect 17 144 33 146
rect 17 114 71 144
rect 155 114 181 144
rect 17 112 33 114
rect -33 102 33 112
rect 183 191 209 221
rect 328 191 350 221
rect 350 223 416 233
rect 350 189 366 223
rect 400 189 416 223
rect 350 179 416 189
rect 547 167 644 177
rect 547 133 563 167
rect 597 147 644 167
rect 728 147 832 177
rect 916 147 942 177
rect 597 133 613 147
rect 547 123 613 133
rect 547 71 613 81
rect 547 58 563 71
rect 45 28 71 58
rect 155 28 209 58
rect 328 28 432 58
rect 516 37 563 58
rect 597 37 613 71
rect 516 28 613 37
rect 547 27 613 28
rect 806 40 832 70
rect 916 40 954 70
rect 938 72 1004 82
rect 938 70 954 72
rect 938 38 954 40
rect 988 38 1004 72
rect 938 28 1004 38
<< polycont >>
rect -17 112 17 146
rect 366 189 400 223
rect 563 133 597 167
rect 563 37 597 71
rect 954 38 988 72
<< locali >>
rect 80 243 96 277
rect 130 243 146 277
rect 447 243 463 277
rect 497 243 513 277
rect 653 243 669 277
rect 703 243 719 277
rect 848 243 864 277
rect 898 243 914 277
rect 217 277 319 293
rect 217 227 319 243
rect -17 146 17 162
rect 366 223 400 239
rect 366 172 400 189
rect 235 140 251 174
rect 285 140 301 174
rect 547 153 563 167
rect 441 133 563 153
rect 597 133 613 167
rect 441 119 613 133
rect 441 103 507 119
rect 87 69 103 103
rect 137 69 457 103
rect 491 69 507 103
rect 653 102 669 136
rect 703 102 864 136
rect 898 102 914 136
rect 653 85 719 102
rect 547 71 719 85
rect 547 37 563 71
rect 597 51 719 71
rect 597 37 613 51
rect 954 22 988 38
rect -33 -17 -17 17
rect 17 -17 33 17
rect 87 -17 103 17
rect 137 -17 153 17
rect 217 17 319 33
rect 217 -33 319 -17
rect 441 -17 457 17
rect 491 -17 507 17
rect 653 -17 669 17
rect 703 -17 719 17
rect 841 -17 857 17
rect 891 -17 907 17
<< viali >>
rect 96 243 130 277
rect 251 243 285 277
rect 463 243 497 277
rect 669 243 703 277
rect 864 243 898 277
rect 366 189 400 223
rect -17 89 17 123
rect 954 60 988 94
rect -17 -17 17 17
rect 103 -17 137 17
rect 251 -17 285 17
rect 457 -17 491 17
rect 669 -17 703 17
rect 857 -17 891 17
<< metal1 >>
rect 81 234 145 286
rect 236 234 300 286
rect 445 234 715 286
rect 852 234 1003 286
rect 354 206 412 229
rect -32 178 1003 206
rect 354 183 412 206
rect -32 54 1003 150
rect -32 -26 300 26
rect 445 -26 715 26
rect 842 -26 906 26
<< via1 >>
rect 87 234 139 286
rect 242 234 294 286
rect 554 234 606 286
rect 945 234 997 286
rect -26 -26 26 26
rect 554 -26 606 26
rect 848 -26 900 26
<< metal2 >>
rect -28 26 28 297
rect -28 -37 28 26
rect 87 -37 139 297
rect 242 -37 294 297
rect 552 -37 608 297
rect 848 -37 900 297
rect 943 -37 999 297
<< via2 >>
rect -28 232 28 288
rect 552 -28 608 28
rect 943 232 999 288
<< metal3 >>
rect -33 227 1004 293
rect -33 -33 1004 33
<< labels >>
rlabel metal2 87 20 139 60 0 BL
port 1 nsew default bidirectional
rlabel metal2 848 20 900 60 0 BLB
port 2 nsew default bidirectional
rlabel metal1 200 80 240 120 0 WWL
port 3 nsew default input
rlabel metal2 242 60 294 100 0 RBL
port 4 nsew default output
rlabel metal1 600 184 640 200 0 RWL
port 5 nsew default input
rlabel metal2 552 60 608 100 0 VDD
port 6 nsew power bidirectional
rlabel metal2 -28 150 28 190 0 VSS
port 7 nsew ground bidirectional
rlabel locali 170 69 210 103 0 Q
rlabel locali 760 102 800 136 0 QB
rlabel locali 251 140 285 174 0 RN
<< properties >>
string FIXED_BBOX 0 0 971 260
<< end >>
