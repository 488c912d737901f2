supplies = ["VSS"]

[centriod]
reference = "IN"
groups = ["OUT"]

[[row]]
name = "core"
dummies = [1, 1]
