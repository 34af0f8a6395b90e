[[spec]]
name = "spread"
name = "again"
