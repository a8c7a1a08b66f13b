Deck with an include that names no file
.include
.end
