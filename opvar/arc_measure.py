# Arc measurement of the NLDM decks
#
# The cache key holds the source of the module that defines a measurement, so
# the NLDM measurement lives apart from opvar/nldm.py and from the ring
# measurement: the refinement can change without changing the key of any deck,
# and an edit here leaves the keys of the Monte Carlo decks as they are.

import dataclasses

from opvar.measure import MeasureError, Wave, _need, deck_time, levels, rail_misses, vector
from opvar.raw import Raw, read_raw
from opvar.spice import pool

EDGES = ("rise", "fall")


class ArcMeasure:
    """Measure one arc raw file with the kit's thresholds; keyed for the cache."""

    def __init__(self, kit):
        self.vdd = kit.vdd
        self.header = kit.header
        self.settings = {"measure": "arc", "vdd": kit.vdd, "header": dataclasses.asdict(kit.header)}
        self.version = pool.code_version("opvar.raw", "opvar.measure")

    def __call__(self, raw_path, deck):
        return arc(read_raw(raw_path), deck.meta, self.vdd, self.header)


def arc(raw: Raw, meta: dict, vdd: float, header) -> dict:
    """Delays and output slews of an NLDM deck.

    Each load has one copy driven by a rising and one by a falling input ramp,
    both starting at t_start from the operating point. A deck whose inputs or
    outputs are not within SETTLE_BAND of their rails at t_start and at the end
    returns settled False and its misses, unmeasured.
    """
    deck = meta.get("name")
    _need(meta, ("loads", "inputs", "outputs", "t_start"), deck)
    loads = list(meta["loads"])
    inputs, outputs = meta["inputs"], meta["outputs"]
    if not isinstance(inputs, dict) or sorted(inputs) != sorted(EDGES):
        raise MeasureError(f"{deck}: inputs must name one node per input edge, not {inputs!r}")
    if not isinstance(outputs, dict) or sorted(outputs) != sorted(EDGES):
        raise MeasureError(f"{deck}: outputs must list the copies of each input edge, not {outputs!r}")
    for edge in EDGES:
        if len(outputs[edge]) != len(loads):
            raise MeasureError(f"{deck}: {len(outputs[edge])} outputs after the input {edge} for {len(loads)} loads")
    start = deck_time(meta, "t_start", deck)
    end = float(raw.time[-1])
    if not start < end:
        raise MeasureError(f"{deck}: inputs switch at {start}, run ends at {end}")
    found = levels(header, vdd, deck)

    # Check that every node rests on a rail before the input edges and at the end
    nodes = [inputs[edge] for edge in EDGES] + [node for edge in EDGES for node in outputs[edge]]
    misses, worst = rail_misses(raw, nodes, {"before the input edges": start, "at the end": end}, vdd, deck=deck)
    if misses:
        return {"loads": loads, "settled": False, "unsettled": misses, "rail_error": worst}

    # Find the input edges
    input_times = {}
    for edge in EDGES:
        node = inputs[edge]
        source = Wave(node, raw.time, vector(raw, node, deck), found, found.input_rise, found.input_fall, deck)
        edges = source.between(start, end)
        if [e for _, e in edges] != [edge]:
            raise MeasureError(f"{deck}: input {node} should {edge} once after {start * 1e12:.3f} ps, "
                               f"crossed {len(edges)} times")
        input_times[edge] = edges[0][0]

    # Measure the two copies of every load
    result = {"loads": loads, "settled": True, "rail_error": worst, "points": int(len(raw.time)),
              "rise": {"delay": [], "slew": []}, "fall": {"delay": [], "slew": []}}
    senses = set()
    for index in range(len(loads)):
        seen = []
        for edge in EDGES:
            output = outputs[edge][index]
            wave = Wave(output, raw.time, vector(raw, output, deck), found, found.output_rise,
                        found.output_fall, deck)
            edges = wave.between(start, end)
            if len(edges) != 1:
                raise MeasureError(
                    f"{deck}: output {output} crosses {len(edges)} times after the input {edge}, expected once")
            out_time, out_edge = edges[0]
            seen.append(out_edge)
            result[out_edge]["delay"].append(out_time - input_times[edge])
            result[out_edge]["slew"].append(wave.slew(out_time, out_edge, start, end))
        if seen[0] == seen[1]:
            raise MeasureError(f"{deck}: the outputs of load {index} switch {seen[0]} for both input edges")
        senses.add("positive_unate" if seen[0] == "rise" else "negative_unate")
    if len(senses) != 1:
        raise MeasureError(f"{deck}: load copies disagree on the arc sense")
    result["sense"] = senses.pop()
    return result
