[[spec]]
name = "spread
max = 4
