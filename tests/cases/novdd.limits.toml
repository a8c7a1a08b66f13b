# a corner without its supply, hand-written
[[corner]]
name = "tt"
process = "tt"
temp = 27
