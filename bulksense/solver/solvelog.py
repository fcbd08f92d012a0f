# =============================================================================
# solvelog.py: solve log of a build, written and read back
# =============================================================================

import re
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

NAME = "solve.log"

STATUSES = ("OPTIMAL", "INFEASIBLE", "UNKNOWN", "FEASIBLE", "MODEL_INVALID")
CLOSED   = ("OPTIMAL", "INFEASIBLE")

# share of its limit that any solve of a clean build may use
HALF = Decimal("0.5")


class SolveLogError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Line formats
# -----------------------------------------------------------------------------

# a solve line is policy.Stats.line(); its case may hold ": " itself, so the
# status is taken from the last ": " that a full match allows
SOLVE = re.compile(
    r"(?P<cell>\S+) (?P<stage>\S+) (?P<case>.*): (?P<status>[A-Z_]+), "
    r"(?P<variables>\d+) variables, (?P<constraints>\d+) constraints, "
    r"work (?P<work>\d+\.\d{3}) of (?P<limit>[0-9.e+-]+), (?P<conflicts>\d+) conflicts")
CELL = re.compile(
    r"(?P<cell>\S+) total: (?P<solves>\d+) solves, work (?P<work>\d+\.\d{3}), "
    r"(?P<conflicts>\d+) conflicts, wall (?P<wall>\d+\.\d{2}) s")
LIBRARY = re.compile(
    r"library total: (?P<cells>\d+) cells, (?P<solves>\d+) solves, "
    r"work (?P<work>\d+\.\d{3}), (?P<conflicts>\d+) conflicts, wall (?P<wall>\d+\.\d{2}) s")
STOPPED = re.compile(r"stopped: (?P<reason>.*)")


def work_of(value):
    return Decimal(f"{value:.3f}")


def wall_of(seconds):
    return Decimal(f"{seconds:.2f}")


def cell_line(name, solves, work, conflicts, wall):
    return f"{name} total: {solves} solves, work {work:.3f}, {conflicts} conflicts, wall {wall:.2f} s"


def library_line(cells, solves, work, conflicts, wall):
    return (f"library total: {cells} cells, {solves} solves, work {work:.3f}, "
            f"{conflicts} conflicts, wall {wall:.2f} s")


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Solve:
    cell:        str
    stage:       str
    case:        str
    status:      str
    variables:   int
    constraints: int
    work:        Decimal
    limit:       Decimal
    conflicts:   int
    text:        str = field(compare=False)

    @property
    def share(self):
        """Work as a fraction of the limit."""
        return self.work / self.limit


@dataclass
class Cell:
    name:      str
    solves:    list
    work:      Decimal
    conflicts: int
    wall:      Decimal = field(compare=False)

    @property
    def worst(self):
        """The solve with the largest share of its limit; the first of equals."""
        return max(self.solves, key=lambda solve: solve.share)

    @property
    def share(self):
        return self.worst.share


@dataclass
class SolveLog:
    path:      Path = field(compare=False)
    cells:     dict
    solves:    int
    work:      Decimal
    conflicts: int
    wall:      Decimal = field(compare=False)

    def over(self, share=HALF):
        """Solves whose work passed share of their limit, in log order."""
        return [solve for cell in self.cells.values() for solve in cell.solves
                if solve.work > share * solve.limit]


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

class Writer:
    """Solve log of one build run, flushed line by line, so a build that
    stops or crashes still leaves the lines up to its last solve."""

    def __init__(self, path, echo=None):
        self.path = Path(path)
        self.echo = echo
        self.cell = None
        self.start = 0.0
        self.stats = []
        self.totals = []
        self.stopped = False
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.file = self.path.open("w")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, _trace):
        if error is not None and not self.stopped:
            self.stop(f"{kind.__name__}: {error}")
        self.close()
        return False

    def write(self, line, echo=True):
        self.file.write(line + "\n")
        self.file.flush()
        if echo and self.echo is not None:
            self.echo(line)

    def begin(self, name):
        self.cell = name
        self.stats = []
        self.start = time.perf_counter()

    def solve(self, stats):
        self.stats.append(stats)
        self.write(stats.line())

    def end(self):
        """Write the open cell's total line; return its wall time in seconds."""
        seconds = time.perf_counter() - self.start
        total = (len(self.stats), sum((work_of(stats.work) for stats in self.stats), Decimal(0)),
                 sum(stats.conflicts for stats in self.stats), wall_of(seconds))
        self.totals.append(total)
        self.write(cell_line(self.cell, *total))
        self.cell = None
        return seconds

    def stop(self, reason):
        if self.cell is not None:
            self.end()
        self.stopped = True
        self.write("stopped: " + " ".join(str(reason).splitlines()), echo=False)

    def close(self):
        if self.file.closed:
            return
        if self.cell is not None:
            self.end()
        sums = [sum(column) for column in zip(*self.totals)] or [0, Decimal(0), 0, Decimal(0)]
        self.write(library_line(len(self.totals), *sums))
        self.file.close()


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def number(text, where, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise SolveLogError(f"{where}: {what} {text!r} is not a number") from None
    if not value.is_finite():
        raise SolveLogError(f"{where}: {what} {text!r} is not a number")
    return value


def solve_of(match, where):
    status = match["status"]
    if status not in STATUSES:
        raise SolveLogError(f"{where}: unknown status {status}")
    if status not in CLOSED:
        raise SolveLogError(f"{where}: {match['cell']} {match['stage']} {match['case']} "
                            f"ended {status}, which stops the build")
    limit = number(match["limit"], where, "limit")
    if limit <= 0:
        raise SolveLogError(f"{where}: limit {match['limit']} is not positive")
    return Solve(match["cell"], match["stage"], match["case"], status,
                 int(match["variables"]), int(match["constraints"]),
                 Decimal(match["work"]), limit, int(match["conflicts"]), match.string)


def unequal(where, owner, pairs):
    for what, stated, summed in pairs:
        if stated != summed:
            raise SolveLogError(f"{where}: total of {owner} gives {what} {stated}, "
                                f"its lines sum to {summed}")


def cell_of(match, pending, cells, where):
    name = match["cell"]
    for solve in pending:
        if solve.cell != name:
            raise SolveLogError(f"{where}: {solve.cell} has no total line before the total of {name}")
    if name in cells:
        raise SolveLogError(f"{where}: second total line of {name}")
    if not pending:
        raise SolveLogError(f"{where}: {name} has a total line but no solves")
    cell = Cell(name, list(pending), Decimal(match["work"]), int(match["conflicts"]),
                Decimal(match["wall"]))
    unequal(where, name, [
        ("solves",    int(match["solves"]), len(pending)),
        ("work",      cell.work,            sum(solve.work for solve in pending)),
        ("conflicts", cell.conflicts,       sum(solve.conflicts for solve in pending)),
    ])
    return cell


def library_of(match, cells, path, where):
    if not cells:
        raise SolveLogError(f"{where}: library total without any cell")
    log = SolveLog(path, dict(cells), int(match["solves"]), Decimal(match["work"]),
                   int(match["conflicts"]), Decimal(match["wall"]))
    unequal(where, "the library", [
        ("cells",     int(match["cells"]), len(cells)),
        ("solves",    log.solves,          sum(len(cell.solves) for cell in cells.values())),
        ("work",      log.work,            sum(cell.work for cell in cells.values())),
        ("conflicts", log.conflicts,       sum(cell.conflicts for cell in cells.values())),
        ("wall",      log.wall,            sum(cell.wall for cell in cells.values())),
    ])
    return log


def read(path):
    """Records of a solve log; SolveLogError for any line it cannot take."""
    path = Path(path)
    if not path.is_file():
        raise SolveLogError(f"{path}: no solve log")
    lines = path.read_text().splitlines()
    if not lines:
        raise SolveLogError(f"{path}: empty solve log")

    pending, cells, log = [], {}, None
    for index, text in enumerate(lines, 1):
        where = f"{path}:{index}"
        if log is not None:
            raise SolveLogError(f"{where}: line after the library total")
        if match := SOLVE.fullmatch(text):
            pending.append(solve_of(match, where))
        elif match := CELL.fullmatch(text):
            cell = cell_of(match, pending, cells, where)
            cells[cell.name] = cell
            pending = []
        elif match := LIBRARY.fullmatch(text):
            if pending:
                raise SolveLogError(f"{where}: {pending[0].cell} has no total line")
            log = library_of(match, cells, path, where)
        elif match := STOPPED.fullmatch(text):
            raise SolveLogError(f"{where}: the build stopped: {match['reason']}")
        else:
            raise SolveLogError(f"{where}: line not in the solve log format: {text!r}")

    if pending:
        raise SolveLogError(f"{path}: {pending[0].cell} has no total line")
    if log is None:
        raise SolveLogError(f"{path}: no library total line")
    return log


def check(path, share=HALF):
    """Read a solve log and fail unless every solve kept within share of its limit."""
    log = read(path)
    over = log.over(share)
    if over:
        lines = "\n".join(f"  {solve.text} ({solve.share:.4f} of its limit)" for solve in over)
        raise SolveLogError(f"{path}: {len(over)} solves used more than {share} of their limit:\n{lines}")
    return log
