supplies = ["VSS"]

[centroid]
reference = "IN"
groups = ["OUT"]

[[row]]
name = "core"
dummies = [1, 1]

[[ring]]
name = "guard"
net = "VSS"
layers = ["tap", "li", "met1"]
