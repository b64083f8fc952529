kind = "analog"
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "inl"
max = two
unit = "% of output span"
at = {temp = [27]}
