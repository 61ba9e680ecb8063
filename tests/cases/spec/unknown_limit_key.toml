[[spec]]
name = "area"
typ = 4000
