[[corner]]
name = "tt"
temp = 27
