Deck with an include that names two files
.include leaf.inc middle.inc
.end
