"""make lib with the latch: the other cells through swale.char, the latch through its own
characteriser, held to the bench's window in the block's arrangement."""

import threading
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from swale.char import __main__ as char
from swale.char import grid, liberty, model, pool
from swale.char.__main__ import CharError
from swale.char.jobs import ports
from swale.char.liberty import index_text, number_text, table_lines
from swale.char.table import TableError
from swale.dptpl import arrangement, latch

CLOCK_DELAY_TEMPLATE = "delay_clock_7x7"
CLOCK_POWER_TEMPLATE = "power_clock_7x7"
CLOCK_PIN_POWER_TEMPLATE = "power_clock_7"
CONSTRAINT_TEMPLATE = "constraint_3x3"

# DB carries D's complement, so its rising edge is D's falling one
DATA_SENSES = {"D": {"rise": "rise", "fall": "fall"}, "DB": {"rise": "fall", "fall": "rise"}}

# the Liberty's six digits round every entry, so a raised table is given this much more
RAISE_MARGIN_PS = 0.1


# liberty

def templates():
    loads = index_text(grid.LOADS_PF)
    clocks = index_text(latch.CLOCK_SLEWS_NS)
    return [
        f"  lu_table_template ({CLOCK_DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{clocks}");',
        f'    index_2 ("{loads}");',
        "  }",
        f"  power_lut_template ({CLOCK_POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{clocks}");',
        f'    index_2 ("{loads}");',
        "  }",
        f"  power_lut_template ({CLOCK_PIN_POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{clocks}");',
        "  }",
        f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{index_text(latch.CONSTRAINT_CLOCK_NS)}");',
        f'    index_2 ("{index_text(latch.CONSTRAINT_DATA_NS)}");',
        "  }",
    ]


def _capacitance(rise, fall, pad):
    return [f"{pad}capacitance : {number_text(model.pin_capacitance(rise, fall))};",
            f"{pad}rise_capacitance : {number_text(rise)};",
            f"{pad}fall_capacitance : {number_text(fall)};"]


def cell_group(cell, area, max_clock_slew):
    """The pulsed latch: an ff with Q from IQ and QB from IQN, DB constrained like D."""
    clocks, loads = latch.CLOCK_SLEWS_NS, grid.LOADS_PF
    mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
    lines = [f"  cell ({latch.CELL}) {{", f"    area : {number_text(area)};",
             f"    cell_leakage_power : {number_text(mean)};",
             "    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      next_state : "D";', "    }"]
    for (kind, sense), amount in sorted(cell.raised.items()):
        lines.append(f"    /* {kind} of {sense} data raised by {number_text(amount * 1e3)} ps to "
                     "the window of the block's arrangement */")
    lines += ["    pin (CLK) {", "      direction : input;", "      clock : true;"]
    lines += _capacitance(*cell.capacitance["CLK"], "      ")
    lines += [f"      max_transition : {number_text(max_clock_slew)};",
              f"      min_pulse_width_high : {number_text(cell.width['high'])};",
              f"      min_pulse_width_low : {number_text(cell.width['low'])};",
              "      internal_power () {"]
    for edge in ("rise", "fall"):
        lines += table_lines(f"{edge}_power", CLOCK_PIN_POWER_TEMPLATE, cell.clock_power[edge], 8,
                             clocks, None)
    lines += ["      }", "    }"]
    for pin, senses in DATA_SENSES.items():
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == "D":
            lines.append("      nextstate_type : data;")
        lines += _capacitance(*cell.capacitance[pin], "      ")
        # no constraint is read off its table's data transition index
        lines.append(f"      max_transition : {number_text(latch.CONSTRAINT_DATA_NS[-1])};")
        for kind in ("setup", "hold"):
            lines += ["      timing () {", '        related_pin : "CLK";',
                      f"        timing_type : {kind}_rising;"]
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_constraint", CONSTRAINT_TEMPLATE,
                                     cell.constraint[(kind, senses[edge])], 8,
                                     latch.CONSTRAINT_CLOCK_NS, latch.CONSTRAINT_DATA_NS)
            lines.append("      }")
        lines.append("    }")
    for output, state in (("Q", "IQ"), ("QB", "IQN")):
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{state}";',
                  f"      max_capacitance : {number_text(loads[-1])};",
                  "      timing () {", '        related_pin : "CLK";',
                  "        timing_type : rising_edge;", "        timing_sense : non_unate;"]
        for name, source in (("cell_rise", cell.delay), ("rise_transition", cell.transition),
                             ("cell_fall", cell.delay), ("fall_transition", cell.transition)):
            edge = "rise" if "rise" in name else "fall"
            lines += table_lines(name, CLOCK_DELAY_TEMPLATE, source[(output, edge)], 8, clocks,
                                 loads)
        lines += ["      }", "      internal_power () {", '        related_pin : "CLK";']
        for edge in ("rise", "fall"):
            lines += table_lines(f"{edge}_power", CLOCK_POWER_TEMPLATE,
                                 cell.power[(output, edge)], 8, clocks, loads)
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def clock_limit(models):
    """CLK's max_transition for every corner: the least capturing slew over the corners, and
    never past the last clock slew of the latch's own tables, which OpenSTA would otherwise
    read beyond their index."""
    return min(latch.least([model_.max_clock_slew for model_ in models]),
               latch.CLOCK_SLEWS_NS[-1])


def entry(cell, max_clock_slew, area):
    """The latch's entry of liberty.render; it renders the model as it stands when rendered."""
    return "group", partial(cell_group, cell, max_clock_slew=max_clock_slew), area


# characterisation

def characterise_latch(corners, netlist_dir, work, slots):
    """LatchModel of every corner, the corners side by side on one pool of ngspice slots."""
    netlist = Path(netlist_dir) / f"{latch.CELL}.spice"
    try:
        pool.check_ports(netlist, latch.CELL, latch.PORTS)
    except pool.NetlistError as err:
        raise CharError(str(err)) from None
    driver = Path(netlist_dir) / "hvinv_x1.spice"
    try:
        pool.check_ports(driver, "hvinv_x1", ports("hvinv_x1"))
    except pool.NetlistError as err:
        raise CharError(f"the latch's drivers: {err}") from None
    semaphore = threading.Semaphore(slots)
    runners = [latch.Runner(corner, netlist, Path(work) / corner.name / latch.CELL, semaphore,
                            driver) for corner in corners]
    with ThreadPoolExecutor(max_workers=len(runners)) as executor:
        return list(executor.map(latch.characterise, runners))


def summary(model_):
    """One line of the latch's main figures at a corner, ps."""
    i = len(latch.CONSTRAINT_CLOCK_NS) // 2
    j = len(latch.CONSTRAINT_DATA_NS) // 2
    parts = [f"{model_.corner.name}: {latch.CELL}"]
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            parts.append(f"{kind} {sense} {model_.constraint[(kind, sense)][i][j] * 1e3:.1f}")
    parts += [f"CLK max_transition {model_.max_clock_slew * 1e3:.1f}",
              f"least high {model_.width['high'] * 1e3:.1f}",
              f"least low {model_.width['low'] * 1e3:.1f}"]
    parts += [f"{kind} of {sense} data raised {amount * 1e3:.1f} for the block"
              for (kind, sense), amount in sorted(model_.raised.items())]
    return ", ".join(parts) + f" (constraints at CLK {latch.CONSTRAINT_CLOCK_NS[i]:g} ns, " \
        f"data {latch.CONSTRAINT_DATA_NS[j]:g} ns)"


def block_window(models, corners, texts, windows):
    """Raise the latch models' constraints, in place, where the per-pin checks of the texts,
    with DB made from D by an hvinv_x1, enforce less than the bench's window in that
    arrangement."""
    for corner, model_ in zip(corners, models):
        path = windows.replace("{corner}", corner.name)
        try:
            figures = arrangement.read_figures(path)
            rows, _ = arrangement.check(liberty.parse(texts[corner.name]), figures, corner.name)
        except (OSError, arrangement.ArrangementError, TableError) as err:
            raise CharError(f"the block's window at {corner.name}: {err}") from None
        for row in rows:
            for kind, margin in (("setup", row.setup_margin), ("hold", row.hold_margin)):
                if margin < 0:
                    latch.raise_constraint(model_, kind, row.sense,
                                           (RAISE_MARGIN_PS - margin) * 1e-3)


def libraries(cells, corners, netlist_dir, lef_dir, work, windows=None, least_delays=False):
    """As swale.char's libraries, with the latch among the cells. windows names the bench's
    figures of the block's arrangement, {corner} standing for the corner."""
    if latch.CELL in cells and windows is None:
        raise CharError(f"{latch.CELL} needs the bench's window of the block's arrangement "
                        "(--window)")
    if latch.CELL in cells and arrangement.INVERTER not in cells:
        raise CharError(f"{latch.CELL} is held to the block's window with "
                        f"{arrangement.INVERTER}'s delay, so {arrangement.INVERTER} must be "
                        "characterised with it")
    slots = pool.workers()
    others = [cell for cell in cells if cell != latch.CELL]
    found, fastest, joined, count = char.characterise_corners(
        others, corners, netlist_dir, lef_dir, work, slots, least_delays)
    if latch.CELL not in cells:
        return char.render_all(corners, found, fastest, joined, count)

    area = char.read_area(Path(lef_dir) / f"{latch.CELL}.lef")
    models = characterise_latch(corners, netlist_dir, work, slots)
    least = clock_limit(models)
    # the latch has no side inputs, so both Liberties take the same entry
    position = cells.index(latch.CELL)
    for corner, model_ in zip(corners, models):
        count += model_.runs
        for entries in (found, fastest):
            if entries is not None:
                entries[corner.name].insert(position, entry(model_, least, area))

    texts, _, _, _ = char.render_all(corners, found, None, None, count, templates())
    block_window(models, corners, texts, windows)
    for model_ in models:
        print(summary(model_))
    return char.render_all(corners, found, fastest, joined, count, templates())


def add_arguments(parser):
    char.add_arguments(parser)
    parser.add_argument("--window", help="the latch bench's figures in the block's arrangement, "
                        "{corner} standing for the corner")


def run(args):
    return char.run(args, lambda corners, least_delays: libraries(
        args.cells, corners, args.netlists, args.lef_dir, args.work, args.window, least_delays))
