VDD = 1.8
LSB = VDD / 16
OUTPUTS = [f"p{k}" for k in range(1, 9)] + [f"n{k}" for k in range(1, 8)]
COLUMNS = ["v-sweep"] + [f"v({name})" for name in OUTPUTS] + [f"v(i{name})" for name in OUTPUTS]


def shift_for(lsb):
    # a single-ended shift moves the differential transition twice as far
    return lsb * LSB / 2


def tap(name):
    return VDD * ((15 if name[0] == "p" else 16) + int(name[1:])) / 32


def level(sweep, trip, ramp):
    """A branch output that rises from 0 to VDD about its trip point, as a step or over a ramp of that width."""
    if not ramp:
        return VDD if sweep >= trip else 0.0
    return min(VDD, max(0.0, VDD / 2 + (sweep - trip) * VDD / ramp))


# A step is read halfway between the two 0.5 mV samples about it, which is its place only where the tap falls halfway
# between samples, as for p8 and n1 but not p1. A ramp of this width is read exactly at any shift.
RAMP = 4e-3


def write_sweep(path, shifts, columns=COLUMNS, inverter_shift=0.0, ramp=0.0):
    lines = [" ".join(columns)]
    for step in range(1201):
        sweep = 0.8 + step * 0.5e-3
        values = {"v-sweep": sweep}
        for name in OUTPUTS:
            trip = tap(name) + shifts.get(name, 0)
            values[f"v({name})"] = level(sweep, trip, ramp)
            values[f"v(i{name})"] = VDD - level(sweep, trip + inverter_shift, ramp)
        lines.append(" ".join(f"{values[column]:.7e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def garble(path, number):
    """Spoil the first number on one line of a sweep, counted from 1 with the heading."""
    lines = path.read_text().splitlines()
    lines[number - 1] = lines[number - 1].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
