# =============================================================================
# run.py: job list, ngspice processes and Liberty tables
# =============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bulksense.characterise import logic, measure
from bulksense.characterise.deck import Bench, check_name, job_text
from bulksense.liberty.model import Arc, Cell, Library, Pin, Table

# decks per ngspice process
DECKS_PER_JOB = 7

KIT_NAME = "ihp-sg13g2"

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|no such file", re.I | re.M)


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Job:
    title:  str
    folder: Path
    decks:  list
    seconds: float = 0.0            # CPU time of the ngspice process

    @property
    def script(self):
        return self.folder / f"{self.title}.sp"

    @property
    def log(self):
        return self.folder / f"{self.title}.log"


@dataclass
class Plan:
    """Decks of one cell at one corner."""
    recipe:   object
    corner:   object
    bench:    Bench
    grid:     tuple                 # index_1 (ns), index_2 (pF)
    cases:    dict                  # output -> list of ArcCase
    states:   list                  # (values, when)
    jobs:     list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Planning
# -----------------------------------------------------------------------------

def signals(recipe):
    inputs = [port.name for port in recipe.ports if port.direction == "INPUT"]
    outputs = [port.name for port in recipe.ports if port.direction == "OUTPUT"]
    return inputs, outputs


def transition_name(case, input_rising, row, column):
    side = "".join(f"{name}{value}" for name, value in case.side) or "x"
    edge = "rise" if input_rising else "fall"
    return check_name(f"{case.related}_{case.output}_{side}_{edge}_{row + 1}_{column + 1}")


def plan_cell(recipe, corner, netlist, models, grid, folder):
    inputs, outputs = signals(recipe)
    if len(outputs) != 1 or not recipe.function:
        raise CharacteriseError(f"{recipe.name}: needs one output and a function to characterise")
    bench = Bench(recipe.name, netlist, corner, models, inputs, outputs)
    output = outputs[0]
    cases = {output: logic.arcs(recipe.function, inputs, output)}
    states = logic.states(recipe.function, inputs, output)
    plan = Plan(recipe, corner, bench, grid, cases, states)

    index_1, index_2 = grid
    prefix = f"{recipe.name}.{corner.name}"
    for case in cases[output]:
        for input_rising in (True, False):
            for row, slew in enumerate(index_1):
                decks = [bench.transition(transition_name(case, input_rising, row, column),
                                          case, input_rising, slew, load)
                         for column, load in enumerate(index_2)]
                for start in range(0, len(decks), DECKS_PER_JOB):
                    title = check_name(f"job_{len(plan.jobs):03d}")
                    plan.jobs.append(Job(title, folder, decks[start:start + DECKS_PER_JOB]))
    statics = [bench.static(check_name("state_" + "".join(f"{name}{value}" for name, value in values.items())),
                            values) for values, _ in states]
    plan.jobs.append(Job(check_name(f"job_{len(plan.jobs):03d}"), folder, statics))
    for job in plan.jobs:
        job.label = f"{prefix}.{job.title}"
    return plan


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def environment(pdk_root):
    env = dict(os.environ)
    env.update({"PDK": KIT_NAME, "PDK_ROOT": str(pdk_root), "OMP_NUM_THREADS": "1"})
    return env


def batch(deck, folder, env, ngspice="ngspice"):
    """Run one deck in batch mode; returns the log text, the problem that voids it, if any,
    and the CPU seconds of the ngspice process."""
    log = Path(folder) / (Path(deck).stem + ".log")
    # CPU time from the child's own usage, so that sharing the cores does not inflate it
    with open(log, "w") as stream:
        process = subprocess.Popen([ngspice, "-b", str(deck)], cwd=folder, env=env,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        return text, f"ngspice exit {code}, see {log}", seconds
    found = ERROR_LINE.search(text)
    if found:
        line = text[found.start():text.find("\n", found.start())].strip()
        return text, f"ngspice says {line!r}, see {log}", seconds
    return text, None, seconds


def prepare(plans, spiceinit):
    folders = {job.folder for plan in plans for job in plan.jobs}
    for folder in folders:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(spiceinit, folder / ".spiceinit")
    for plan in plans:
        for job in plan.jobs:
            for deck in job.decks:
                (job.folder / f"{deck.name}.sp").write_text(deck.text)
            job.script.write_text(job_text(job.label, job.decks))


def run_job(job, env, ngspice="ngspice"):
    _, problem, job.seconds = batch(job.script.name, job.folder, env, ngspice)
    if problem:
        raise CharacteriseError(f"{job.label}: {problem}")
    return job


def run_all(plans, pdk_root, workers, ngspice="ngspice"):
    """Run every job of every plan, in a fixed order, over the workers."""
    if shutil.which(ngspice) is None:
        raise CharacteriseError(f"{ngspice} is not on the PATH")
    env = environment(pdk_root)
    jobs = [job for plan in plans for job in plan.jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_job(job, env, ngspice), jobs))
    return jobs


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def leakage_power(wave, currents):
    """Power delivered by every source at an operating point, W."""
    return sum(-volts * wave[current][0] for current, volts in currents.items())


def assemble(plan):
    """Measure every deck of a plan and build its Liberty cell record."""
    bench, corner = plan.bench, plan.corner
    vdd = corner.vdd
    decks = {deck.name: (job, deck) for job in plan.jobs for deck in job.decks}

    def wave(name):
        job, deck = decks[name]
        return measure.read_wrdata(job.folder / deck.output, deck.vectors, deck.stop)

    # leakage of every state, from every source
    leakage, whens = {}, {}
    for values, when in plan.states:
        name = "state_" + "".join(f"{port}{value}" for port, value in values.items())
        sources = dict(bench.supply_currents())
        sources.update({f"i(v{port.lower()})": values[port] * vdd for port in bench.inputs})
        key = tuple(sorted(values.items()))
        leakage[key] = leakage_power(wave(name), sources)
        whens[key] = when

    cell = Cell(plan.recipe.name, 0.0)
    cell.leakage = [(whens[key], power * 1e12) for key, power in leakage.items()]

    index_1, index_2 = plan.grid
    inputs, outputs = bench.inputs, bench.outputs
    capacitance = {port: {"rise": [], "fall": []} for port in inputs}
    output_pins = []
    for output in outputs:
        pin = Pin(output, "output", plan.recipe.function,
                  max_capacitance=max(index_2))
        for related in inputs:
            cases = [case for case in plan.cases[output] if case.related == related]
            if not cases:
                continue
            tables = {kind: [[[] for _ in index_2] for _ in index_1]
                      for kind in ("cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition", "rise_power", "fall_power")}
            for case in cases:
                for input_rising in (True, False):
                    output_rising = case.output_edge(input_rising)
                    edge = "rise" if output_rising else "fall"
                    before = dict(case.side, **{related: 0 if input_rising else 1})
                    after = dict(case.side, **{related: 1 if input_rising else 0})
                    for row in range(len(index_1)):
                        for column, load in enumerate(index_2):
                            name = transition_name(case, input_rising, row, column)
                            data = wave(name)
                            tables[f"cell_{edge}"][row][column].append(measure.delay(
                                data, f"v({related.lower()})", f"v({output.lower()})",
                                vdd, input_rising, output_rising) * 1e9)
                            tables[f"{edge}_transition"][row][column].append(measure.transition(
                                data, f"v({output.lower()})", vdd, output_rising) * 1e9)
                            window = data.time[-1] - data.time[0]
                            idle = 0.5 * (leakage[tuple(sorted(before.items()))]
                                          + leakage[tuple(sorted(after.items()))]) * window
                            stored = load * 1e-12 * vdd * vdd if output_rising else 0.0
                            internal = measure.energy(data, bench.supply_currents()) - idle - stored
                            tables[f"{edge}_power"][row][column].append(internal * 1e12)
                            if row == 0 and column == 0:
                                charge = measure.charge_in(data, f"i(v{related.lower()})")
                                key = "rise" if input_rising else "fall"
                                capacitance[related][key].append(abs(charge) / vdd * 1e12)
            arc = Arc(related, logic.liberty_sense(cases))
            for kind, grid in tables.items():
                values = [[measure.worst(point, f"{cell.name} {related}->{output} {kind}")
                           for point in row] for row in grid]
                target = arc.timing if kind in ("cell_rise", "cell_fall", "rise_transition",
                                                "fall_transition") else arc.power
                target[kind] = Table(tuple(index_1), tuple(index_2), values)
            pin.arcs.append(arc)
        output_pins.append(pin)

    input_pins = []
    for port in inputs:
        rise = measure.worst(capacitance[port]["rise"], f"{cell.name} {port} rise capacitance")
        fall = measure.worst(capacitance[port]["fall"], f"{cell.name} {port} fall capacitance")
        input_pins.append(Pin(port, "input", capacitance=0.5 * (rise + fall),
                              rise_capacitance=rise, fall_capacitance=fall,
                              max_transition=max(index_1)))
    cell.pins = output_pins + input_pins
    return cell


def count(plan):
    transients = sum(1 for job in plan.jobs for deck in job.decks if deck.stop is not None)
    statics = sum(1 for job in plan.jobs for deck in job.decks if deck.stop is None)
    return transients, statics, len(plan.jobs)
