Deck with an include by whole path
.include /nonexistent/models.spice
.end
