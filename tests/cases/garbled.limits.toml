# corner list cut off, hand-written
[[corner]]
name = "tt"
process = 
