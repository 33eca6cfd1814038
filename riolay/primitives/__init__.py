from riolay.primitives.centroid import CommonCentroid
from riolay.primitives.guard_ring import GuardRing
from riolay.primitives.ladder import PolyLadder
from riolay.primitives.mim import MimArray
from riolay.primitives.mirror import Mirror
from riolay.primitives.mos import Mos, MosPair

__all__ = ["CommonCentroid", "GuardRing", "MimArray", "Mirror", "Mos", "MosPair", "PolyLadder"]
