# Arc measurement of the NLDM decks
#
# The cache key holds the source of the module that defines a measurement, so
# this class lives apart from opvar/nldm.py: the refinement there can change
# without changing the key of any deck, and the committed cell records stay valid.

import dataclasses

from opvar import measure
from opvar.raw import read_raw
from opvar.spice import pool


class ArcMeasure:
    """Measure one arc raw file with the kit's thresholds; keyed for the cache."""

    def __init__(self, kit):
        self.vdd = kit.vdd
        self.header = kit.header
        self.settings = {"measure": "arc", "vdd": kit.vdd, "header": dataclasses.asdict(kit.header)}
        self.version = pool.code_version("opvar.raw", "opvar.measure")

    def __call__(self, raw_path, deck):
        return measure.arc(read_raw(raw_path), deck.meta, self.vdd, self.header)
