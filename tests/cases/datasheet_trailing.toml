[[spec]]
name = "spread"
max = 4 5
