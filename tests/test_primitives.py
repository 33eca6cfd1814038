
import pytest
from messages import naming

from riolay.primitives import CommonCentroid, GuardRing, Mirror, Mos, MosPair
from riolay.primitives.mos import common_centroid

STEP = 0.005

BASES = {
    Mos: dict(kind="nfet_01v8", w=1.0, l=0.5, fingers=2),
    MosPair: dict(kind="nfet_01v8", w=1.0, l=0.5, fingers=4),
    Mirror: dict(kind="pfet_01v8_lvt", w=1.0, l=1.0, ratios=(1, 2)),
    CommonCentroid: dict(kind="nfet_01v8", w=1.0, l=1.0, units=(4, 4)),
    GuardRing: dict(tap="p", inner_width=2.0, inner_height=2.0, width=0.34, contact_pitch=0.36),
}
TRANSISTORS = (Mos, MosPair, Mirror, CommonCentroid)

KIT_RANGES = {
    "nfet_01v8": {"w": (0.42, 1000.0), "l": (0.15, 20.0)},
    "nfet_01v8_lvt": {"w": (0.42, 1000.0), "l": (0.15, 20.0)},
    "pfet_01v8": {"w": (0.42, 1000.0), "l": (0.15, 20.0)},
    "pfet_01v8_lvt": {"w": (0.42, 1000.0), "l": (0.35, 20.0)},
}
RING_RANGES = {"width": (0.34, 2.0), "contact_pitch": (0.36, 2.0),
               "inner_width": (0.5, 2000.0), "inner_height": (0.5, 2000.0)}


def make(cls, **change):
    return cls(**{**BASES[cls], **change})


def past(bounds):
    low, high = bounds
    return [round(low - STEP, 3), round(high + STEP, 3)]


def kit_cases():
    for kind, ranges in KIT_RANGES.items():
        for parameter, bounds in ranges.items():
            yield pytest.param(kind, parameter, bounds, id=f"{kind}-{parameter}")


def case_id(value):
    return value.__name__ if isinstance(value, type) else None


# device sizes

@pytest.mark.parametrize("cls", TRANSISTORS, ids=case_id)
@pytest.mark.parametrize("kind, parameter, bounds", list(kit_cases()))
def test_size_past_kit_range_refused(cls, kind, parameter, bounds):
    for value in past(bounds):
        with pytest.raises(ValueError, match=naming(parameter)):
            make(cls, kind=kind, **{parameter: value})


@pytest.mark.parametrize("cls", TRANSISTORS, ids=case_id)
@pytest.mark.parametrize("kind, parameter, bounds", list(kit_cases()))
def test_size_at_kit_bound_accepted(cls, kind, parameter, bounds):
    for value in bounds:
        assert getattr(make(cls, kind=kind, **{parameter: value}), parameter) == value


@pytest.mark.parametrize("cls", TRANSISTORS, ids=case_id)
@pytest.mark.parametrize("parameter, value", [("w", 1.0025), ("w", 0.4225), ("l", 1.0025), ("l", 19.9975)])
def test_size_off_grid_refused(cls, parameter, value):
    with pytest.raises(ValueError, match=naming(parameter)):
        make(cls, **{parameter: value})


@pytest.mark.parametrize("cls", TRANSISTORS, ids=case_id)
@pytest.mark.parametrize("kind", ["nfet_nokit", "pfet_nokit", "nokit"])
def test_unknown_kind_refused(cls, kind):
    with pytest.raises(ValueError, match=naming("kind")):
        make(cls, kind=kind)


# finger counts

@pytest.mark.parametrize("cls, fingers", [(Mos, 0), (Mos, 65), (MosPair, 0), (MosPair, 34)], ids=str)
def test_fingers_past_range_refused(cls, fingers):
    with pytest.raises(ValueError, match=naming("fingers")):
        make(cls, fingers=fingers)


@pytest.mark.parametrize("cls, fingers", [(Mos, 1), (Mos, 64), (MosPair, 2), (MosPair, 32)], ids=str)
def test_fingers_at_bound_accepted(cls, fingers):
    pattern = {"pattern": "AB"} if cls is MosPair and fingers == 2 else {}
    assert make(cls, fingers=fingers, **pattern).fingers == fingers


@pytest.mark.parametrize("fingers", [2, 6, 10])
def test_pair_default_of_odd_units_refused(fingers):
    with pytest.raises(ValueError, match=naming("fingers")):
        make(MosPair, fingers=fingers)
    assert make(MosPair, fingers=fingers, pattern="AB" * (fingers // 4) + "AB" + "BA" * (fingers // 4)).units


@pytest.mark.parametrize("ratios", [(1, 3), (3, 1), (1, 1, 2), (1, 1)])
def test_mirror_default_of_two_odd_counts_refused(ratios):
    with pytest.raises(ValueError, match=naming("ratios")):
        make(Mirror, ratios=ratios)


@pytest.mark.parametrize("fingers", [1, 3, 63])
def test_pair_odd_fingers_refused(fingers):
    with pytest.raises(ValueError, match=naming("fingers")):
        make(MosPair, fingers=fingers)


# unit patterns

@pytest.mark.parametrize("pattern", ["AAAB", "AB", "ABBAAB", "BBBB"])
def test_pair_pattern_with_wrong_counts_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        make(MosPair, fingers=4, pattern=pattern)


@pytest.mark.parametrize("pattern", ["ABBC", "abba", "AB-BA", "ABBA "])
def test_pair_pattern_with_wrong_letters_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        make(MosPair, fingers=4, pattern=pattern)


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABAB"])
def test_pair_pattern_accepted(pattern):
    assert make(MosPair, fingers=4, pattern=pattern).units == pattern


@pytest.mark.parametrize("pattern", ["ABC", "AAB", "BA", "bab"])
def test_mirror_bad_pattern_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        make(Mirror, ratios=(1, 2), pattern=pattern)


@pytest.mark.parametrize("pattern", ["BAB", "ABB"])
def test_mirror_pattern_accepted(pattern):
    assert make(Mirror, ratios=(1, 2), pattern=pattern).units == pattern


# mirror ratios

@pytest.mark.parametrize("ratios", [[1, 2], "12", 3, None])
def test_mirror_ratios_not_a_tuple_refused(ratios):
    with pytest.raises(ValueError, match=naming("ratios")):
        make(Mirror, ratios=ratios)


@pytest.mark.parametrize("ratios", [(1,), (1,) * 10])
def test_mirror_output_count_past_range_refused(ratios):
    with pytest.raises(ValueError, match=naming("ratios")):
        make(Mirror, ratios=ratios)


@pytest.mark.parametrize("ratios", [(2, 1), (1,) + (2,) * 8])
def test_mirror_output_count_at_bound_accepted(ratios):
    assert make(Mirror, ratios=ratios).ports[-2:] == ("S", "B")


@pytest.mark.parametrize("ratios, parameter", [((0, 1), "ratios[0]"), ((17, 1), "ratios[0]"),
                                               ((1, 0), "ratios[1]"), ((1, 2, 17), "ratios[2]")])
def test_mirror_units_past_range_refused(ratios, parameter):
    with pytest.raises(ValueError, match=naming(parameter)):
        make(Mirror, ratios=ratios)


@pytest.mark.parametrize("ratios", [(1, 2), (16, 1), (1, 16)])
def test_mirror_units_at_bound_accepted(ratios):
    assert make(Mirror, ratios=ratios).ratios == ratios


def test_mirror_too_many_fingers_refused():
    with pytest.raises(ValueError, match=naming("ratios")):
        make(Mirror, ratios=(16, 16, 1))


def test_mirror_fingers_at_bound_accepted():
    assert make(Mirror, ratios=(16, 16)).ratios == (16, 16)


# guard ring

@pytest.mark.parametrize("tap", ["x", "P", "", "pn", None])
def test_ring_tap_refused(tap):
    with pytest.raises(ValueError, match=naming("tap")):
        make(GuardRing, tap=tap)


@pytest.mark.parametrize("tap", ["p", "n"])
def test_ring_tap_accepted(tap):
    assert make(GuardRing, tap=tap).tap == tap


@pytest.mark.parametrize("parameter, bounds", RING_RANGES.items(), ids=RING_RANGES)
def test_ring_size_past_range_refused(parameter, bounds):
    for value in past(bounds):
        with pytest.raises(ValueError, match=naming(parameter)):
            make(GuardRing, **{parameter: value})


@pytest.mark.parametrize("parameter, bounds", RING_RANGES.items(), ids=RING_RANGES)
def test_ring_size_at_bound_accepted(parameter, bounds):
    for value in bounds:
        assert getattr(make(GuardRing, **{parameter: value}), parameter) == value


@pytest.mark.parametrize("parameter", RING_RANGES)
def test_ring_size_off_grid_refused(parameter):
    with pytest.raises(ValueError, match=naming(parameter)):
        make(GuardRing, **{parameter: 1.0025})


# booleans and numbers crossed

def crossed_id(value):
    if isinstance(value, type):
        return value.__name__
    return repr(value)


@pytest.mark.parametrize("cls, field, value, parameter", [
    (Mos, "w", True, "w"), (Mos, "l", False, "l"), (Mos, "fingers", True, "fingers"),
    (MosPair, "w", True, "w"), (MosPair, "l", True, "l"), (MosPair, "fingers", True, "fingers"),
    (Mirror, "w", True, "w"), (Mirror, "l", True, "l"),
    (Mirror, "ratios", (True, 2), "ratios[0]"), (Mirror, "ratios", (1, True), "ratios[1]"),
    (GuardRing, "width", True, "width"), (GuardRing, "contact_pitch", True, "contact_pitch"),
    (GuardRing, "inner_width", True, "inner_width"), (GuardRing, "inner_height", False, "inner_height"),
], ids=crossed_id)
def test_bool_for_number_refused(cls, field, value, parameter):
    with pytest.raises(ValueError, match=naming(parameter)):
        make(cls, **{field: value})


@pytest.mark.parametrize("cls, field, value, parameter", [
    (Mos, "fingers", 2.0, "fingers"), (MosPair, "fingers", "4", "fingers"),
    (Mirror, "ratios", (1, 2.0), "ratios[1]"), (Mos, "w", "1.0", "w"), (GuardRing, "width", None, "width"),
], ids=crossed_id)
def test_wrong_type_for_number_refused(cls, field, value, parameter):
    with pytest.raises(ValueError, match=naming(parameter)):
        make(cls, **{field: value})


@pytest.mark.parametrize("cls", TRANSISTORS, ids=case_id)
@pytest.mark.parametrize("parameter, value", [("dummies", 1), ("dummies", 0), ("ring", 0),
                                              ("ring", 1.0), ("dummies", "yes")])
def test_number_for_bool_refused(cls, parameter, value):
    with pytest.raises(ValueError, match=naming(parameter)):
        make(cls, **{parameter: value})


# default unit order

@pytest.mark.parametrize("counts, expected", [((1, 1), "AB"), ((2, 2), "ABBA"), ((1, 2), "BAB"),
                                              ((4, 4), "ABABBABA"), ((2, 4), "BABBAB")])
def test_default_order_spreads_and_mirrors(counts, expected):
    assert common_centroid(counts) == expected


def test_large_default_pair_order_does_not_cluster():
    units = MosPair("nfet_01v8", w=1.0, l=0.15, fingers=32).units
    assert "AA" not in units[:16] and "BB" not in units[:16]
    assert units == units[::-1]


# common-centroid arrays

def centroid(**change):
    return make(CommonCentroid, **change)


@pytest.mark.parametrize("units", [[4, 4], "44", 4, None])
def test_centroid_units_not_a_tuple_refused(units):
    with pytest.raises(ValueError, match=naming("units")):
        centroid(units=units)


@pytest.mark.parametrize("units", [(4,), (2, 2, 2, 2, 2)])
def test_centroid_device_count_past_range_refused(units):
    with pytest.raises(ValueError, match=naming("units")):
        centroid(units=units, shared_gate=True)


@pytest.mark.parametrize("units, parameter", [((0, 2), "units[0]"), ((33, 1), "units[0]"),
                                              ((2, 0), "units[1]"), ((2, 2, 2, 33), "units[3]"),
                                              ((True, 2), "units[0]"), ((2, 2.0), "units[1]")])
def test_centroid_units_past_range_refused(units, parameter):
    with pytest.raises(ValueError, match=naming(parameter)):
        centroid(units=units, shared_gate=True)


@pytest.mark.parametrize("rows", [-1, 9, True, 2.0])
def test_centroid_rows_past_range_refused(rows):
    with pytest.raises(ValueError, match=naming("rows")):
        centroid(rows=rows)


@pytest.mark.parametrize("units, rows", [((1, 1), 1), ((8, 8), 8), ((32, 32), 2), ((2, 2, 2, 2), 4)])
def test_centroid_counts_at_bound_accepted(units, rows):
    shared = len(units) > 2
    if units == (1, 1):
        assert centroid(units=units, pattern="AB").row_patterns == ("AB",)
    else:
        assert len(centroid(units=units, rows=rows, shared_gate=shared).row_patterns) == rows


def test_centroid_row_longer_than_library_refused():
    with pytest.raises(ValueError, match=naming("rows")):
        centroid(units=(32, 32), rows=1)


@pytest.mark.parametrize("pattern", ["ABB/BAAB", "ABBA/BAA", "ABBA/BAAB/AB"])
def test_centroid_rows_of_unequal_length_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        centroid(units=(4, 4) if pattern.count("A") == 4 else (3, 4), pattern=pattern)


@pytest.mark.parametrize("pattern", ["ABBA/BAAA", "AAAA/BBBA", "ABBA", "ABBA/BAAB/ABBA"])
def test_centroid_wrong_letter_count_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        centroid(pattern=pattern)


@pytest.mark.parametrize("pattern", ["ABBC/BAAB", "abba/baab", "ABBA//BAAB", "ABBA-BAAB", "ABBA/BAAB/"])
def test_centroid_unknown_letter_refused(pattern):
    with pytest.raises(ValueError, match=naming("pattern")):
        centroid(pattern=pattern)


def test_centroid_rows_against_pattern_refused():
    with pytest.raises(ValueError, match=naming("rows")):
        centroid(pattern="ABBA/BAAB", rows=4)


@pytest.mark.parametrize("units, rows", [((4, 4), 3), ((2, 2, 4, 8), 5)])
def test_centroid_default_rows_of_unequal_length_refused(units, rows):
    with pytest.raises(ValueError, match=naming("rows")):
        centroid(units=units, rows=rows, shared_gate=True)


def test_centroid_two_odd_counts_need_a_pattern():
    with pytest.raises(ValueError, match=naming("units")):
        centroid(units=(3, 3), rows=1)
    assert centroid(units=(3, 3), pattern="ABA/BAB").row_patterns == ("ABA", "BAB")


def test_centroid_separate_gates_of_three_devices_refused():
    with pytest.raises(ValueError, match=naming("shared_gate")):
        centroid(units=(2, 2, 4))


@pytest.mark.parametrize("field, value", [("shared_gate", 1), ("dummies", 0), ("ring", "yes")])
def test_centroid_number_for_bool_refused(field, value):
    with pytest.raises(ValueError, match=naming(field)):
        centroid(**{field: value})


def test_dummies_without_ring_refused():
    for cls in TRANSISTORS:
        with pytest.raises(ValueError, match=naming("ring")):
            make(cls, dummies=True, ring=False)


@pytest.mark.parametrize("units, rows", [((4, 4), 2), ((2, 2, 4, 8), 4), ((3, 2, 4), 3), ((2, 6), 1),
                                         ((1, 2, 2, 4), 3)])
def test_centroid_default_pattern_is_symmetric_about_the_centre(units, rows):
    array = centroid(units=units, rows=rows, shared_gate=len(units) > 2)
    order = "".join(array.row_patterns)

    assert order == order[::-1]
    assert [order.count(letter) for letter in array.letters] == list(units)


def test_centroid_ports():
    assert centroid().ports == ("DA", "DB", "GA", "GB", "S", "B")
    shared = centroid(units=(2, 2, 4, 8), rows=4, shared_gate=True)
    assert shared.ports == ("DA", "DB", "DC", "DD", "G", "S", "B")
