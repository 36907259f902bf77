"""Results of one characterisation run: the printed figures turned into build/char/CORNER/CELL.json.

Every figure the plan expects must be printed exactly once, and every printed figure must be used.
An arc without a `when` holds, at each table entry, the delay of its slowest side state and that
side state's transition; energies are the mean over the side states.
"""

import json
from dataclasses import dataclass
from pathlib import Path

from grapl.char.deck import BAND, GMIN, LOADS, MIDDLE, SETTLE, SLEW_STEPS, label
from grapl.char.runner import CharError

EDGES = ("rise", "fall")


class Values:
    """Printed figures, each taken once; what is left over at the end is an error."""

    def __init__(self, plan, values):
        self.plan = plan
        self.values = dict(values)
        self.taken = set()

    def fail(self, message):
        raise CharError(self.plan.cell, self.plan.corner.name, message)

    def take(self, key):
        if key not in self.values:
            self.fail(f"no result {key} in the log")
        self.taken.add(key)
        return self.values[key]

    def finish(self):
        left = sorted(set(self.values) - self.taken)
        if left:
            self.fail(f"unexpected results in the log: {', '.join(left[:5])}")


@dataclass(frozen=True)
class Edge:
    delay: float
    transition: float
    energy: float


# levels

def level_verdict(end, high, low, expected, vdd):
    """(settled, right): settled when the level stays within SETTLE * vdd of its end value over
    the last quarter of its hold, right when the end value is within BAND * vdd of its rail."""
    settled = high - end <= SETTLE * vdd and end - low <= SETTLE * vdd
    right = end >= (1 - BAND) * vdd if expected else end <= BAND * vdd
    return settled, right


def read_levels(plan, values):
    function, vdd = plan.function, plan.vdd
    rows = []
    for state in function.states():
        visits = [visit for visit in plan.visits if visit.state == state]
        if not visits:
            values.fail(f"the settle sequence never holds state {label(state)}")
        outputs, expected, settled, ok = {}, {}, True, True
        for output in function.outputs:
            expected[output] = function.value(output, state)
            worst = None
            for visit in visits:
                key = f"settle.{visit.index}.{output}"
                end = values.take(f"{key}.end")
                verdict = level_verdict(end, values.take(f"{key}.max"), values.take(f"{key}.min"),
                                        expected[output], vdd)
                settled = settled and verdict[0]
                ok = ok and all(verdict)
                distance = abs(end - expected[output] * vdd)
                if worst is None or distance > worst[0]:
                    worst = (distance, end)
            outputs[output] = worst[1]
        rows.append({"state": state, "outputs": outputs, "expected": expected,
                     "settled": settled, "ok": ok})
    return rows


# operating points

def read_operating_points(plan, values):
    """Leakage rows, and per state the supply current and output levels at the operating point."""
    vdd = plan.vdd
    rows, points = [], {}
    for state in plan.function.states():
        key = f"op.{label(state)}"
        current = values.take(f"{key}.vpwr") + values.take(f"{key}.vpb")
        levels = {output: values.take(f"{key}.{output}") for output in plan.function.outputs}
        points[label(state)] = (current, levels)
        rows.append({"state": state, "power": vdd * current})
    return rows, points


def read_capacitance(plan, values):
    vdd = plan.vdd
    charges = {pin: {"rise": [], "fall": []} for pin in plan.function.inputs}
    for step in plan.steps:
        charge = values.take(f"charge.{step.index}")
        if step.rising:
            charges[step.pin]["rise"].append(charge / vdd)
        else:
            charges[step.pin]["fall"].append(-charge / vdd)
    result = {}
    for pin, sides in charges.items():
        result[pin] = {}
        for edge, found in sides.items():
            if not found:
                values.fail(f"the settle sequence has no {edge} of {pin}")
            if min(found) <= 0:
                values.fail(f"input {pin} took no charge on a {edge} ({min(found):g} F)")
            result[pin][edge] = sum(found) / len(found)
    return result


def read_index(plan, values):
    speed = values.take("speed")
    transitions = [values.take(f"speed.{step.index}.{output}") for step in plan.steps for output in step.edges]
    if not transitions or abs(max(transitions) - speed) > 1e-5 * speed:
        values.fail(f"the speed {speed:g} is not the slowest settle transition")
    slews = [values.take(f"slew.{index}") for index in range(len(SLEW_STEPS))]
    if speed <= 0 or min(slews) <= 0:
        values.fail(f"the cell's speed and slews must be positive ({speed:g}, {slews})")
    for index, step in enumerate(SLEW_STEPS):
        expected = slews[MIDDLE] * step / SLEW_STEPS[MIDDLE]
        if abs(slews[index] - expected) > 1e-5 * expected:
            values.fail(f"slew {index} is {slews[index]:g}, not {expected:g}")
    if not speed <= slews[MIDDLE] < 1.1 * speed:
        values.fail(f"the middle slew {slews[MIDDLE]:g} is not the speed {speed:g} rounded up")
    return speed, {"slew": [slews[row] for row in plan.rows], "load": [LOADS[column] for column in plan.columns]}


# grid

def read_grid(plan, values, points):
    """Every measured edge, by (pin, side label, slew, load, output, edge)."""
    vdd = plan.vdd
    edges = {}
    for point in plan.points:
        for direction, level in (("up", 1), ("down", 0)):
            state = {**point.side, point.pin: level}
            after = label({pin: state[pin] for pin in plan.function.inputs})
            leakage, settled = points[after]
            window = values.take(f"{point.key}.{direction}.window")
            drawn = values.take(f"{point.key}.{direction}.vpwr") + values.take(f"{point.key}.{direction}.vpb")
            for output, level_at_op in settled.items():
                end = values.take(f"{point.key}.{direction}.{output}")
                if abs(end - level_at_op) > SETTLE * vdd:
                    values.fail(f"{point.key} {direction}: {output} ends at {end:g} V, not at its "
                                f"settled {level_at_op:g} V")
            moved = point.edges[direction]
            rising = sum(1 for edge in moved.values() if edge == "rise")
            energy = vdd * (drawn - leakage * window) - rising * LOADS[point.load] * vdd * vdd
            for output, edge in moved.items():
                key = f"{point.key}.{output}.{edge}"
                transition = values.take(f"{key}.transition")
                if transition <= 0:
                    values.fail(f"{key}: transition {transition:g} s is not positive")
                # A pin edge that moves several outputs shares its energy among them, so that the
                # arcs of one event add up to what the supplies gave.
                edges[(point.pin, label(point.side), point.slew, point.load, output, edge)] = Edge(
                    values.take(f"{key}.delay"), transition, energy / len(moved))
    return edges


def slowest(candidates):
    """The candidate with the longest delay; the first of equals."""
    if not candidates:
        raise ValueError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate.delay > best.delay:
            best = candidate
    return best


def build_arcs(plan, edges):
    function = plan.function
    arcs = []
    for output in function.outputs:
        for pin in function.inputs:
            sense = function.sense(pin, output)
            if sense is None:
                continue
            sides = [label(side) for side in function.side_states(pin, output)]
            arc = {"pin": pin, "output": output, "sense": sense, "when": None}
            for edge in EDGES:
                delay, transition, energy = [], [], []
                for row in plan.rows:
                    delay.append([])
                    transition.append([])
                    energy.append([])
                    for column in plan.columns:
                        candidates = []
                        for side in sides:
                            key = (pin, side, row, column, output, edge)
                            if key not in edges:
                                raise CharError(plan.cell, plan.corner.name,
                                                f"no {edge} of {output} from {pin} with {side}")
                            candidates.append(edges[key])
                        worst = slowest(candidates)
                        delay[-1].append(worst.delay)
                        transition[-1].append(worst.transition)
                        energy[-1].append(sum(item.energy for item in candidates) / len(candidates))
                arc[f"cell_{edge}"] = delay
                arc[f"{edge}_transition"] = transition
                arc[f"{edge}_energy"] = energy
            arcs.append(arc)
    return arcs


# whole run

def assemble(plan, printed, netlist, seconds):
    """The results file's content from the printed figures of a finished run."""
    values = Values(plan, printed)
    corner = plan.corner
    levels = read_levels(plan, values)
    settled = all(row["ok"] for row in levels)
    gate = values.take("gate")
    if gate not in (0, 1):
        values.fail(f"the grid gate printed {gate:g}")
    if bool(gate) != settled:
        values.fail(f"the deck's gate ({gate:g}) and the levels read back (settled {settled}) disagree")
    leakage, points = read_operating_points(plan, values)
    capacitance = read_capacitance(plan, values)

    result = {
        "cell": plan.cell, "corner": corner.name, "process": corner.process,
        "vdd": corner.vdd, "temp": corner.temp, "netlist": str(netlist), "gmin": GMIN,
        "settled": settled, "levels": levels, "index": None, "speed": None,
        "capacitance": capacitance, "leakage": leakage, "arcs": [],
        "transients": 1, "seconds": round(seconds, 1),
    }
    if settled:
        result["speed"], result["index"] = read_index(plan, values)
        result["arcs"] = build_arcs(plan, read_grid(plan, values, points))
        result["transients"] = 1 + len(plan.points)
    values.finish()
    return result


def write(result, out):
    path = Path(out) / "char" / result["corner"] / f"{result['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path
