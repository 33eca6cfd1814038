import math
import tomllib

import pytest

from spice import ROOT, SimulationError, run_bench

BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "build" / "schematics" / "track_hold.spice"
VDD = 1.8
KT = 1.380649e-23 * 300.15
TRACK_HOLD = ".subckt track_hold VIN CALREF PHI PHIB CPHI CPHIB HOLD VDD VSS"
BLOCK = (".subckt cmp_block_p INA INB SELA SELB " + " ".join(f"REF{k}" for k in range(1, 9)) + " "
         + " ".join(f"TR{k}_{j}" for k in range(1, 9) for j in range(7)) + " "
         + " ".join(f"OUT{k}" for k in range(1, 9)) + " VDD VSS")
TAPS = range(16, 24)
CIN_LEVELS = [8, *TAPS, 24]
MIM = 2e-15 * (2.1 + 0.15) ** 2
SIZES = tomllib.loads((ROOT / "schematics" / "track_hold.toml").read_text())
HOLD_CAPACITOR = 2e-15 * (SIZES["hold"]["side"] + 0.15) ** 2 if "hold" in SIZES else 0.0

# The switch tracks from the start of PHI's rise to the start of its fall, 19 ns, over which a conductance that
# follows PHI along its 100 ps edge acts for 18.95 ns, and for 0.05 ns more along the falling edge.
TRACKING = 18.95e-9
FALLING = 0.05e-9
FULL_SCALE = VDD / 2

# Before each step to the lowest tap the switch tracks the step's start for 10 ns, both edges included.
PRE_TRACKING = 10e-9
MID_STEP = VDD / 4


def block(held):
    """A stand-in for block P with the given lines on INA, and each output tied low for the load inverters."""
    return [BLOCK, *held, *(f"ROUT{k} OUT{k} VSS 1meg" for k in range(1, 9)), ".ends"]


def stand_in(*lines):
    return [TRACK_HOLD, *lines, ".ends"]


def run(folder, deck, track_hold, held):
    path = folder / "cells.spice"
    path.write_text("\n".join(track_hold + block(held)) + "\n")
    return run_bench(BENCHES / deck, path, folder / "run", params={"vdd": VDD}, models=True)


def sampled_noise_mv(capacitance):
    return 2e3 * math.sqrt(KT / capacitance)


def test_noise_of_ideal_switch_just_past_limit(tmp_path):
    # 8.2 fF in all, split unequally between the hold capacitor and the block's input
    track_hold = stand_in("RSWITCH VIN HOLD 100k", "CHOLD HOLD VSS 5f")
    figures = run(tmp_path, "th_noise.sp", track_hold, ["CINA INA VSS 3.2f"])
    expected = sampled_noise_mv(8.2e-15)
    assert expected == pytest.approx(1.4218, abs=1e-4)
    for k in TAPS:
        assert figures[f"noise_{k}_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["noise_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["noise_mv"] > 1.41


@pytest.mark.xfail(strict=True, reason="the kit's switch noise at zero drain voltage reads 6% to 12% under kT/C of "
                   "the held node, and both switches add about 7.5 fF to that node, so the schematic reads 18% under "
                   "the hand value")
def test_noise_of_schematic_against_hand_value(tmp_path):
    figures = run(tmp_path, "th_noise.sp", SCHEMATIC.read_text().splitlines(), ["CINA INA VSS 18f"])
    expected = sampled_noise_mv(HOLD_CAPACITOR + 18e-15)
    assert expected == pytest.approx(0.9596, abs=1e-4)
    assert figures["noise_mv"] == pytest.approx(expected, rel=0.1)


# The capacitance that sets the sampled noise is the tracking node's own, which th_cin measures at the pin.
# It also holds the pin's share of the switches, about 1 fF, so the hand figure reads a little low.
def test_noise_of_schematic_against_its_tracking_capacitance(tmp_path):
    lines = SCHEMATIC.read_text().splitlines()
    noise = run(tmp_path, "th_noise.sp", lines, ["CINA INA VSS 18f"])
    capacitance = run(tmp_path, "th_cin.sp", lines, ["CINA INA VSS 18f"])
    for k in TAPS:
        total = capacitance[f"cin_track_{k}_ff"] * 1e-15
        assert HOLD_CAPACITOR + 18e-15 < total < HOLD_CAPACITOR + 27e-15
        assert noise[f"noise_{k}_mv"] == pytest.approx(sampled_noise_mv(total), rel=0.1)


def test_cin_of_lone_mim_against_hand_value(tmp_path):
    track_hold = stand_in("XC VIN VSS sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1")
    figures = run(tmp_path, "th_cin.sp", track_hold, ["RINA INA VSS 1g"])
    assert MIM == pytest.approx(10.125e-15)
    for phase in ("track", "hold"):
        for k in CIN_LEVELS:
            assert figures[f"cin_{phase}_{k}_ff"] == pytest.approx(MIM * 1e15, rel=0.01)
        assert figures[f"cin_{phase}_ff"] == pytest.approx(MIM * 1e15, rel=0.01)


# The pin's capacitor returns to a node that follows the input at 1 - a - b V of its level V, so that the pin
# reads a + 2 b V times the capacitor. The pin is lowest and highest at either end, just past the holding
# row's 5 fF at one of them, and a closed switch adds 30 fF, just past the tracking row's 35 fF.
@pytest.mark.parametrize("low, high", [(5.05e-15, 4e-15), (4e-15, 5.05e-15)], ids=["lowest", "highest"])
def test_cin_worst_level_in_either_order(tmp_path, low, high):
    slope = (high - low) / (VDD / 2)
    a, b = (low - slope * VDD / 4) / 1e-15, slope / 2e-15
    track_hold = stand_in("CPIN VIN FOLLOW 1f", f"BFOLLOW FOLLOW VSS V = V(VIN) * (1 - {a:.9g} - {b:.9g} * V(VIN))",
                          f"BSWITCH VIN HOLD I = V(VIN, HOLD) * V(PHI) / {VDD} / 1e3", "CHOLD HOLD VSS 10f")
    figures = run(tmp_path, "th_cin.sp", track_hold, ["CINA INA VSS 20f"])
    for k in CIN_LEVELS:
        pin = (low + slope * (VDD * k / 32 - VDD / 4)) * 1e15
        assert figures[f"cin_hold_{k}_ff"] == pytest.approx(pin, rel=1e-4)
        assert figures[f"cin_track_{k}_ff"] == pytest.approx(pin + 30, rel=1e-4)
    assert figures["cin_hold_ff"] == pytest.approx(5.05, rel=1e-4)
    assert figures["cin_track_ff"] == pytest.approx(35.05, rel=1e-4)


def pedestal_stand_in(centre, gain):
    """A switch that opens once PHI falls below 2/3 VDD, and then a step of gain (VIN - centre) as PHIB rises past
    VDD/2, coupled through 1 fF into the held node's 20 fF of other capacitance."""
    return stand_in(f"BSWITCH VIN HOLD I = V(VIN, HOLD) * max(V(PHI) - {2 * VDD / 3:.9g}, 0) / {VDD / 3:.9g} / 1e3",
                    f"BSTEP STEP VSS V = {gain} * (V(VIN) - {centre}) * max(V(PHIB) - {VDD / 2}, 0) / {VDD / 2}",
                    "CSTEP STEP HOLD 1f", "CHOLD HOLD VSS 11f")


# The largest step sits at the lowest or the highest tap and has either sign, each just past the 2.8 mV row,
# and the far end's step of the other sign is nearly as large.
@pytest.mark.parametrize("centre, gain, worst", [
    (1.1, 0.3, 16), (1.1, -0.3, 16), (1.09, 0.295, 23), (1.09, -0.295, 23),
], ids=["lowest_falls", "lowest_rises", "highest_rises", "highest_falls"])
def test_pedestal_worst_in_either_order_and_sign(tmp_path, centre, gain, worst):
    figures = run(tmp_path, "th_sample.sp", pedestal_stand_in(centre, gain), ["CINA INA VSS 9f"])

    def step_mv(k):
        return 1e3 * gain * (VDD * k / 32 - centre) / 21

    for k in TAPS:
        assert figures[f"pedestal_{k}_mv"] == pytest.approx(step_mv(k), rel=1e-3, abs=1e-4)
    assert figures["pedestal_mv"] == pytest.approx(abs(step_mv(worst)), rel=1e-3)
    assert 2.8 < figures["pedestal_mv"] < 2.9
    other = 23 if worst == 16 else 16
    assert 2.6 < abs(step_mv(other)) < figures["pedestal_mv"]


def settled(gap, ohm, capacitance, time):
    return gap * math.exp(-time / (ohm * capacitance))


def tracking_errors_mv(ohms, capacitance):
    """The gap left by each step, which starts from what the tracking before it left.

    The full-scale step down starts where the step up left off. Each step to the lowest tap starts after 10 ns of
    tracking its start, the first from the highest tap's level and the second from the lowest tap's.
    """
    rise = settled(FULL_SCALE, ohms["rise"], capacitance, TRACKING)
    start = FULL_SCALE - settled(rise, ohms["rise"], capacitance, FALLING)
    fall = settled(start, ohms["fall"], capacitance, TRACKING)
    low = settled(VDD * 15 / 32, ohms["fall"], capacitance, PRE_TRACKING)
    rise_mid = settled(MID_STEP - low, ohms["rise_mid"], capacitance, TRACKING)
    start = MID_STEP + settled(rise_mid, ohms["rise_mid"], capacitance, FALLING)
    high = settled(start, ohms["rise"], capacitance, PRE_TRACKING)
    fall_mid = settled(MID_STEP - high, ohms["fall_mid"], capacitance, TRACKING)
    return {case: 1e3 * gap for case, gap in
            (("rise", rise), ("fall", fall), ("rise_mid", rise_mid), ("fall_mid", fall_mid))}


def ohms_for(error_mv, capacitance, gap=FULL_SCALE):
    return TRACKING / (capacitance * math.log(gap / (error_mv * 1e-3)))


# The switch's resistance depends on the direction of the step and on whether the input ends near the lowest
# tap, so that one of the four steps leaves just over 1 mV and the others 0.6 mV, each in turn the worst.
@pytest.mark.parametrize("worst", ["rise", "fall", "rise_mid", "fall_mid"])
def test_tracking_error_worst_step_in_any_order(tmp_path, worst):
    capacitance = 20e-15
    targets = {case: 1.02 if case == worst else 0.6 for case in ("rise", "fall", "rise_mid", "fall_mid")}
    ohms = {case: ohms_for(targets[case], capacitance) for case in ("rise", "fall")}
    low = settled(VDD * 15 / 32, ohms["fall"], capacitance, PRE_TRACKING)
    ohms["rise_mid"] = ohms_for(targets["rise_mid"], capacitance, MID_STEP - low)
    start = MID_STEP + settled(1e-3 * targets["rise_mid"], ohms["rise_mid"], capacitance, FALLING)
    high = settled(start, ohms["rise"], capacitance, PRE_TRACKING)
    ohms["fall_mid"] = ohms_for(targets["fall_mid"], capacitance, MID_STEP - high)
    near_tap = f"V(VIN) > {0.4 * VDD:.9g} && V(VIN) < {0.6 * VDD:.9g}"
    rising = "V(VIN) > V(HOLD)"
    ohm = (f"({near_tap} ? ({rising} ? {ohms['rise_mid']:.9g} : {ohms['fall_mid']:.9g}) : "
           f"({rising} ? {ohms['rise']:.9g} : {ohms['fall']:.9g}))")
    track_hold = stand_in(f"BSWITCH VIN HOLD I = V(VIN, HOLD) * V(PHI) / {VDD} / {ohm}", "CHOLD HOLD VSS 10f")
    figures = run(tmp_path, "th_sample.sp", track_hold, ["CINA INA VSS 10f"])
    expected = tracking_errors_mv(ohms, capacitance)
    for case, error in expected.items():
        assert error == pytest.approx(targets[case], rel=2e-3)
        assert figures[f"track_{case}_mv"] == pytest.approx(error, rel=3e-3)
    assert figures["track_err_mv"] == pytest.approx(expected[worst], rel=3e-3)
    assert 1.0 < figures["track_err_mv"] < 1.05


@pytest.mark.parametrize("deck", ["th_sample.sp", "th_noise.sp", "th_cin.sp", "th_cal.sp"])
def test_missing_track_hold_fails(tmp_path, deck):
    with pytest.raises(SimulationError):
        run(tmp_path, deck, [], ["CINA INA VSS 10f"])


@pytest.mark.parametrize("deck", ["th_sample.sp", "th_noise.sp", "th_cin.sp", "th_cal.sp"])
def test_garbled_track_hold_fails(tmp_path, deck):
    with pytest.raises(SimulationError):
        run(tmp_path, deck, stand_in("RSWITCH VIN", "CHOLD HOLD VSS 10f"), ["CINA INA VSS 10f"])


def calibration_stand_in(centre, gain, paths, leak=None):
    """Switches from VIN and from CALREF that open once their phase falls below 2/3 VDD. On each path named in
    paths, a step of gain (input - centre) as its complement rises past VDD/2, coupled through 1 fF into the held
    node's 20 fF of other capacitance. A leak in ohm joins VIN to the held node."""
    lines = []
    switches = (("input", "VIN", "PHI", "PHIB"), ("calibration", "CALREF", "CPHI", "CPHIB"))
    for path, source, phase, complement in switches:
        lines.append(f"B{path} {source} HOLD I = V({source}, HOLD) * max(V({phase}) - {2 * VDD / 3:.9g}, 0) / "
                     f"{VDD / 3:.9g} / 1e3")
        if path in paths:
            lines += [f"BSTEP{path} STEP{path} VSS V = {gain} * (V({source}) - {centre}) * "
                      f"max(V({complement}) - {VDD / 2}, 0) / {VDD / 2}", f"CSTEP{path} STEP{path} HOLD 1f"]
    lines.append("CHOLD HOLD VSS 11f")
    if leak:
        lines.append(f"RLEAK VIN HOLD {leak:g}")
    return stand_in(*lines)


def calibration_step_mv(gain, k, centre):
    return 1e3 * gain * (VDD * k / 32 - centre) / 21


# A step at the sampling edge of one path only is the whole match, with the calibration path's own step
# counted positive. The largest sits at the lowest or the highest tap, just past the 1.4 mV row, and the far
# end's is nearly as large.
@pytest.mark.parametrize("path, centre, gain, worst", [
    ("calibration", 1.1, 0.148, 16), ("calibration", 1.092, -0.148, 23),
    ("input", 1.1, -0.148, 16), ("input", 1.092, 0.148, 23),
], ids=["calibration_lowest", "calibration_highest", "input_lowest", "input_highest"])
def test_cal_match_worst_in_either_order_and_path(tmp_path, path, centre, gain, worst):
    figures = run(tmp_path, "th_cal.sp", calibration_stand_in(centre, gain, [path]), ["CINA INA VSS 9f"])
    sign = 1 if path == "calibration" else -1
    stepped = "held_cal" if path == "calibration" else "held_normal"
    for k in TAPS:
        step = calibration_step_mv(gain, k, centre)
        assert figures[f"{stepped}_{k}_mv"] == pytest.approx(step, rel=1e-3, abs=1e-4)
        assert figures[f"cal_match_{k}_mv"] == pytest.approx(sign * step, rel=1e-3, abs=1e-4)
    assert figures["cal_match_mv"] == pytest.approx(abs(calibration_step_mv(gain, worst, centre)), rel=1e-3)
    assert 1.4 < figures["cal_match_mv"] < 1.45
    other = 23 if worst == 16 else 16
    assert 1.3 < abs(calibration_step_mv(gain, other, centre)) < figures["cal_match_mv"]


def test_cal_match_equal_steps_cancel(tmp_path):
    figures = run(tmp_path, "th_cal.sp", calibration_stand_in(1.1, 0.3, ["input", "calibration"]),
                  ["CINA INA VSS 9f"])
    for k in TAPS:
        # both steps couple into 22 fF
        step = calibration_step_mv(0.3, k, 1.1) * 21 / 22
        assert figures[f"held_normal_{k}_mv"] == pytest.approx(step, rel=1e-3, abs=1e-4)
        assert figures[f"held_cal_{k}_mv"] == pytest.approx(step, rel=1e-3, abs=1e-4)
    assert figures["cal_match_mv"] < 1e-3


# In calibration VIN sits at VDD/4, so a leak from VIN into the held node droops it for the 1 ns after the
# edge, most at the highest tap, and after tracking through 1 kohm against the leak it starts low by their
# ratio. Through VIN in normal operation the leak carries nothing.
def test_cal_match_holds_input_leak(tmp_path):
    leak = 28e6
    figures = run(tmp_path, "th_cal.sp", calibration_stand_in(1.1, 0, [], leak), ["CINA INA VSS 9f"])

    def droop_mv(k):
        return -1e3 * (VDD * k / 32 - VDD / 4) * (1e3 / leak + 1e-9 / (leak * 20e-15))

    for k in TAPS:
        assert figures[f"held_normal_{k}_mv"] == pytest.approx(0, abs=1e-3)
        assert figures[f"cal_match_{k}_mv"] == pytest.approx(droop_mv(k), rel=0.03)
    assert figures["cal_match_mv"] == pytest.approx(-droop_mv(23), rel=0.03)
    assert figures["cal_match_mv"] > 1.4
