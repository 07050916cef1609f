[[corner]]
name = "slow"
process = "slow"
temp = 125
