magic
tech sky130A
magscale 1 2
timestamp 1798191686
<< nwell >>
rect 174 -157 542 205
<< nmos >>
rect 0 86 84 116
rect 626 86 710 116
rect 0 0 84 30
rect 626 0 710 30
<< pmos >>
rect 422 86 506 116
rect 210 0 294 30
<< ndiff >>
rect 0 161 84 169
rect 0 127 25 161
rect 59 127 84 161
rect 0 116 84 127
rect 626 161 710 169
rect 626 127 651 161
rect 685 127 710 161
rect 626 116 710 127
rect 0 75 84 86
rect 0 41 25 75
rect 59 41 84 75
rect 0 30 84 41
rect 626 75 710 86
rect 626 41 651 75
rect 685 41 710 75
rect 626 30 710 41
rect 0 -11 84 0
rect 0 -45 25 -11
rect 59 -45 84 -11
rect 0 -60 84 -45
rect 626 -11 710 0
rect 626 -45 651 -11
rect 685 -45 710 -11
rect 626 -53 710 -45
<< pdiff >>
rect 422 161 506 169
rect 422 127 447 161
rect 481 127 506 161
rect 422 116 506 127
rect 210 75 294 83
rect 210 41 235 75
rect 269 41 294 75
rect 210 30 294 41
rect 422 75 506 86
rect 422 41 447 75
rect 481 41 506 75
rect 422 33 506 41
rect 210 -11 294 0
rect 210 -45 235 -11
rect 269 -45 294 -11
rect 210 -60 294 -45
<< ndiffc >>
rect 25 127 59 161
rect 651 127 685 161
rect 25 41 59 75
rect 651 41 685 75
rect 25 -45 59 -11
rect 651 -45 685 -11
<< pdiffc >>
rect 447 127 481 161
rect 235 41 269 75
rect 447 41 481 75
rect 235 -45 269 -11
<< psubdiff >>
rect 0 -79 84 -60
rect 0 -113 25 -79
rect 59 -113 84 -79
rect 0 -121 84 -113
<< nsubdiff >>
rect 210 -79 294 -60
rect 210 -113 235 -79
rect 269 -113 294 -79
rect 210 -121 294 -113
<< psubdiffcont >>
rect 25 -113 59 -79
<< nsubdiffcont >>
rect 235 -113 269 -79
<< poly >>
rect 106 143 172 153
rect 106 116 122 143
rect -26 86 0 116
rect 84 109 122 116
rect 156 109 172 143
rect 84 86 172 109
rect 325 130 391 140
rect 325 96 341 130
rect 375 116 391 130
rect 375 96 422 116
rect 325 86 422 96
rect 506 86 626 116
rect 710 86 736 116
rect -26 0 0 30
rect 84 0 210 30
rect 294 20 391 30
rect 294 0 341 20
rect 325 -14 341 0
rect 375 -14 391 20
rect 325 -24 391 -14
rect 538 7 626 30
rect 538 -27 554 7
rect 588 0 626 7
rect 710 0 736 30
rect 588 -27 604 0
rect 538 -37 604 -27
<< polycont >>
rect 122 109 156 143
rect 341 96 375 130
rect 341 -14 375 20
rect 554 -27 588 7
<< locali >>
rect 25 161 59 177
rect 25 111 59 127
rect 106 109 122 143
rect 156 109 172 143
rect 235 96 341 130
rect 375 96 391 130
rect 431 127 447 161
rect 481 127 497 161
rect 635 127 651 161
rect 685 127 701 161
rect 235 75 285 96
rect 9 41 25 75
rect 59 41 235 75
rect 269 41 285 75
rect 431 41 447 75
rect 481 41 651 75
rect 685 41 701 75
rect 431 20 481 41
rect 9 -45 25 -11
rect 59 -45 75 -11
rect 9 -79 75 -45
rect 9 -113 25 -79
rect 59 -113 75 -79
rect 219 -45 235 -11
rect 269 -45 285 -11
rect 325 -14 341 20
rect 375 -14 481 20
rect 538 -27 554 7
rect 588 -27 604 7
rect 651 -11 685 5
rect 219 -79 285 -45
rect 651 -61 685 -45
rect 219 -113 235 -79
rect 269 -113 285 -79
<< viali >>
rect 25 127 59 161
rect 122 109 156 143
rect 447 127 481 161
rect 651 127 685 161
rect 25 -113 59 -79
rect 235 -45 269 -11
rect 554 -27 588 7
rect 651 -45 685 -11
<< metal1 >>
rect 16 170 68 176
rect 326 170 487 176
rect 16 112 68 118
rect 110 143 168 149
rect 110 109 122 143
rect 156 109 168 143
rect 326 118 332 170
rect 384 161 487 170
rect 384 127 447 161
rect 481 127 487 161
rect 384 118 487 127
rect 326 112 487 118
rect 520 170 691 176
rect 572 161 691 170
rect 572 127 651 161
rect 685 127 691 161
rect 572 118 691 127
rect 520 112 691 118
rect 110 78 168 109
rect -26 38 736 78
rect 542 7 600 38
rect 229 -2 390 4
rect 229 -11 332 -2
rect 229 -45 235 -11
rect 269 -45 332 -11
rect 229 -54 332 -45
rect 384 -54 390 -2
rect 542 -27 554 7
rect 588 -27 600 7
rect 542 -33 600 -27
rect 642 -2 694 4
rect 229 -60 390 -54
rect 642 -60 694 -54
rect 13 -79 71 -73
rect 13 -113 25 -79
rect 59 -88 71 -79
rect 514 -88 520 -69
rect 59 -113 520 -88
rect 13 -121 520 -113
rect 572 -121 578 -69
rect 13 -130 578 -121
<< via1 >>
rect 16 161 68 170
rect 16 127 25 161
rect 25 127 59 161
rect 59 127 68 161
rect 16 118 68 127
rect 332 118 384 170
rect 520 118 572 170
rect 332 -54 384 -2
rect 642 -11 694 -2
rect 642 -45 651 -11
rect 651 -45 685 -11
rect 685 -45 694 -11
rect 642 -54 694 -45
rect 520 -121 572 -69
<< metal2 >>
rect 16 170 68 176
rect 16 -130 68 118
rect 332 170 384 176
rect 332 -2 384 118
rect 332 -130 384 -54
rect 520 170 572 176
rect 520 -69 572 118
rect 520 -130 572 -121
rect 642 -2 694 176
rect 642 -130 694 -54
<< labels >>
rlabel metal2 16 20 68 60 0 BL
port 1 nsew default bidirectional
rlabel metal2 642 20 694 60 0 BLB
port 2 nsew default bidirectional
rlabel metal1 206 38 240 78 0 WL
port 3 nsew default input
rlabel metal2 332 20 384 60 0 VDD
port 4 nsew power bidirectional
rlabel metal2 520 20 572 60 0 VSS
port 5 nsew ground bidirectional
rlabel locali 120 41 160 75 0 Q
rlabel locali 550 41 590 75 0 QB
<< end >>
