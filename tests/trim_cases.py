STEP = 2e-3

# Offset of each branch's trip point above its tap on channels a and b, in trim steps at the middle code, and the
# codes that the search must find, worked out from the offsets. A channel's code is the largest whose trip point lies below the tap, so an
# offset of x steps gives 64 - ceil(x), held to 0 to 127. The loaded code is the mean of the two, rounded up.
CASES = {
    "p1": ((3.4, 3.4), (60, 60, 60)),
    "p2": ((1.5, -1.5), (62, 65, 64)),
    "p3": ((0.3, 2.7), (63, 61, 62)),
    "p4": ((-0.6, -0.6), (64, 64, 64)),
    "p5": ((-9.2, 5.8), (73, 58, 66)),
    "p6": ((-70.5, -60.5), (127, 124, 126)),
    "p7": ((12.25, 11.75), (51, 52, 52)),
    "p8": ((-0.4, 0.4), (64, 63, 64)),
    "n1": ((66.2, 60.3), (0, 3, 2)),
    "n2": ((-3.5, -4.5), (67, 68, 68)),
    "n3": ((7.7, -7.7), (56, 71, 64)),
    "n4": ((2.2, 0.8), (61, 63, 62)),
    "n5": ((-20.3, -19.6), (84, 83, 84)),
    "n6": ((0.5, -2.5), (63, 66, 65)),
    "n7": ((5.3, 5.3), (58, 58, 58)),
}


def params():
    """The stand-in's offsets in volts and its trim step."""
    found = {"trim_step": STEP}
    for branch, (offsets, _) in CASES.items():
        for channel, offset in zip("ab", offsets):
            found[f"offset_{branch}_{channel}"] = offset * STEP
    return found


def read(path):
    """The codes of each branch in a search's codes.txt, in its order."""
    found = {}
    for line in path.read_text().splitlines():
        _, branch, _, a, _, b, _, loaded = line.split()
        found[branch] = {"a": int(a), "b": int(b), "loaded": int(loaded)}
    return found


def expected():
    return {branch: dict(zip(("a", "b", "loaded"), codes)) for branch, (_, codes) in CASES.items()}


def residual(branch, channel):
    """Trip point above the tap at the loaded code, in steps."""
    offsets, codes = CASES[branch]
    return offsets["ab".index(channel)] + codes[2] - 64
