supplies = ["VSS"]

[centroid]
reference = "IN"
groups = ["OUT"]

[[row]]
name = "core"
dummies = [1, 1]
dummy_gate = "VSS"
