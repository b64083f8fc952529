kind = "analog"
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "gain"
at = {temp = [-40, hot, 85]}
