VB b 0 1
.inc loop_a.inc
