supplies = ["VSS"]

[centroid]
reference = "T0:T4"
groups = ["T4:T8"]

[[string]]
name = "string"
dummies = [1, 1]
