supplies = ["VSS"]
