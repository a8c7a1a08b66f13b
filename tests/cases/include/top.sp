Deck with a nested include
VTOP top 0 1
.include middle.inc
.end
