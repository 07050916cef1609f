[[corner]]
name = "tt"
process = "tt"
temp = "room"
