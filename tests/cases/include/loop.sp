Deck whose included files include each other
.include loop_a.inc
.end
