supplies = ["VSS"]

[centroid]
reference = "A"
groups = ["B"]

[[array]]
name = "mim"
dummies = 1
