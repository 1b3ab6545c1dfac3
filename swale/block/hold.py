"""Hold padding with hvinv_x1 pairs, from OpenSTA's minimum paths before placement."""

import math

from swale.block.netlist import Instance
from swale.block.sta import check_unconstrained

INVERTER = "hvinv_x1"

# before placement the clock tree's wires are unknown; this much hold slack is asked for so
# that the routed block keeps a positive one
MARGIN_NS = 0.15

# first guess of one pair's delay; later rounds take the median gain that the pairs gave
PAIR_NS = 0.1

ROUNDS = 8


class HoldError(RuntimeError):
    pass


def short_latches(timings, margin=MARGIN_NS):
    """Latch -> the least hold slack over its D and DB pins and over the corners, where short."""
    found = {}
    for timing in timings:
        for endpoint, slack in timing.hold.items():
            if "/" not in endpoint:
                continue
            latch, pin = endpoint.rsplit("/", 1)
            if pin not in ("D", "DB"):
                continue
            if math.isfinite(slack) and slack < margin:
                found[latch] = min(slack, found.get(latch, slack))
    return found


def pairs_needed(slack, margin=MARGIN_NS, pair_ns=PAIR_NS):
    return max(1, math.ceil((margin - slack) / pair_ns))


def add_pairs(netlist, latch_name, count, db_inverter):
    """Put count pairs on the latch's own branch of its D net, ahead of the DB inverter."""
    latches = [i for i in netlist.instances if i.name == latch_name]
    if len(latches) != 1:
        raise HoldError(f"no latch {latch_name} in the netlist")
    latch = latches[0]
    source = latch.pins["D"]
    taken = {i.name for i in netlist.instances}
    serial = 0
    for _ in range(count):
        for stage in ("a", "b"):
            while f"hold_{latch_name}_{serial}{stage}" in taken:
                serial += 1
            name = f"hold_{latch_name}_{serial}{stage}"
            taken.add(name)
            output = netlist.new_net(f"{name}_y")
            netlist.instances.append(Instance(name, INVERTER, {"A": source, "Y": output},
                                              {"A": "input", "Y": "output"}))
            source = output
    latch.pins["D"] = source
    db_inverter.pins["A"] = source


def pad(netlist, analyse, db_inverters, asynchronous, margin=MARGIN_NS, rounds=ROUNDS):
    """analyse(netlist) gives one Timing a corner; pads until every latch meets the margin."""
    added = {}
    pair_ns = PAIR_NS
    last = {}
    for round_number in range(rounds + 1):
        timings = analyse(netlist, round_number)
        short = short_latches(timings, margin)
        slacks = short_latches(timings, math.inf)
        for timing in timings:
            check_unconstrained(timing, asynchronous)
        gains = sorted((slacks[latch] - slack) / count for latch, (slack, count) in last.items())
        if gains and gains[len(gains) // 2] > 0:
            pair_ns = gains[len(gains) // 2]
        if not short:
            return added, timings
        if round_number == rounds:
            break
        last = {}
        for latch, slack in sorted(short.items()):
            count = pairs_needed(slack, margin, pair_ns)
            add_pairs(netlist, latch, count, db_inverters[latch])
            added[latch] = added.get(latch, 0) + count
            last[latch] = (slack, count)
    worst = min(short.items(), key=lambda item: (item[1], item[0]))
    raise HoldError(f"after {rounds} rounds {len(short)} latches are still short of "
                    f"{margin * 1e3:.0f} ps of hold slack, the worst {worst[0]} at "
                    f"{worst[1] * 1e3:.1f} ps")
