# The pair in the order ABBA with the diffusion cut from the top and bottom quarters of the
# leftmost gate, so that finger 0 of A has half the area of the others.
# A then weighs fingers 0, 1, 6 and 7 as 0.5, 1, 1 and 1, which puts its centroid at finger
# 14 / 3.5 = 4, half a pitch of 1.28 um (0.64 um) right of the centre at finger 3.5. An unweighted
# mean of the finger centres would find A centred.
primitive = "MosPair"
parameters = { kind = "nfet_01v8", w = 2.0, l = 1.0, fingers = 4 }
off_axes = ["x"]
hand = { device = "DA", x = 0.64, y = 0.0 }

[[erase]]
layer = "diff"
box = [2.425, 2.225, 3.425, 2.725]

[[erase]]
layer = "diff"
box = [2.425, 3.725, 3.425, 4.225]
