kind = "analog"
[[corner]]
name = "bad"
process = "ss"
temp = 27
res = "high"
cap = "low"

[[spec]]
name = "gain"
at = {temp = [-40, 27, 85]}
