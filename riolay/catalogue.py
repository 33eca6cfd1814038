from riolay.primitives import CommonCentroid, MimArray, Mirror, Mos, MosPair, PolyLadder

PRIMITIVES = (
    Mos("nfet_01v8", w=1.0, l=0.5, fingers=2),
    Mos("pfet_01v8", w=1.0, l=0.5, fingers=2),
    Mos("nfet_01v8_lvt", w=1.0, l=0.5, fingers=2),
    Mos("pfet_01v8_lvt", w=1.0, l=0.5, fingers=2),
    MosPair("nfet_01v8", w=2.0, l=1.0, fingers=4),
    Mirror("pfet_01v8_lvt", w=2.0, l=2.0, ratios=(1, 2)),
    CommonCentroid("nfet_01v8", w=1.0, l=1.0, units=(4, 4), pattern="ABBA/BAAB"),
    CommonCentroid("pfet_01v8_lvt", w=2.0, l=2.0, units=(2, 2, 4, 8), rows=4, shared_gate=True),
    PolyLadder(width=2.85, length=4.0, units=8, taps=(2, 4, 6)),
    MimArray(side=4.0, pattern="CBC/XAX/CBC"),

    # single devices of the matched cells' total fingers, for their area
    Mos("nfet_01v8", w=2.0, l=1.0, fingers=8),
    Mos("pfet_01v8_lvt", w=2.0, l=2.0, fingers=6),
    Mos("nfet_01v8", w=1.0, l=1.0, fingers=16),
    Mos("pfet_01v8_lvt", w=2.0, l=2.0, fingers=32),
)
