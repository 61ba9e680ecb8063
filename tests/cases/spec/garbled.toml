kind = "analog"

[[spec]
name = "area"
max = 5000
