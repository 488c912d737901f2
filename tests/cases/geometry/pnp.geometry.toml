supplies = ["VSS"]

[centroid]
reference = "E1"
groups = ["E8"]

[pnp]
unit = "E1"
