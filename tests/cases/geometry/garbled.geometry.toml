supplies = ["VSS"

[centroid
reference = IN
