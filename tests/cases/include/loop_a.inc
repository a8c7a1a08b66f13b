VA a 0 1
.include loop_b.inc
