# Ring arc measurement of the Monte Carlo decks
#
# The cache key holds the source of the module that defines a measurement, so
# this class lives apart from opvar/montecarlo.py: the statistics there can
# change without changing the key of any deck.

from dataclasses import asdict

from opvar import measure, raw
from opvar.spice import pool as spice_pool


class RingMeasure:
    """Every arc of one ring run, keyed apart from the step study's period-only records.

    The lap rule is applied by the caller to every record, so that a run whose laps
    differ is reported with the others instead of ending the batch.
    """

    def __init__(self, kit, skip=measure.SETTLE_PERIODS, periods=measure.MEASURED_LAPS):
        self.vdd = kit.vdd
        self.header = kit.header
        self.skip = skip
        self.periods = periods
        self.settings = {"use": "montecarlo", "measure": "ring arcs", "skip": skip, "periods": periods,
                         "lap_limit": None, "header": asdict(kit.header)}
        self.version = spice_pool.code_version("opvar.raw", "opvar.measure")

    def __call__(self, raw_path, deck):
        return measure.ring(raw.read_raw(raw_path), deck.meta, self.vdd, self.header,
                            skip=self.skip, periods=self.periods, lap_limit=None)
