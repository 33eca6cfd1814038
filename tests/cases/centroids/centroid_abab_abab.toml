# The two-row array with the same unmirrored row twice: A leads B by one unit in each row, so the
# centroids part along x, while each device has half its units in each row and stays centred in y.
primitive = "CommonCentroid"
parameters = { kind = "nfet_01v8", w = 1.0, l = 1.0, units = [4, 4], pattern = "ABAB/ABAB" }
off_axes = ["x"]
