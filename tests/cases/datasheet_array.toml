[[spec]]
name = "spread"
corners = ["tt",
  "slow"]
