[spice]
options = gmin=1e-15
