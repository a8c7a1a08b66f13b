Deck whose included file is absent
VTOP top 0 1
.include absent_recipe.inc
.end
