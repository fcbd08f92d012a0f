# =============================================================================
# policy.py: one-worker, fixed-seed CP-SAT solves with a count limit
# =============================================================================

from contextlib import contextmanager
from dataclasses import dataclass

from ortools.sat.python import cp_model

SEED = 20261
WORKERS = 1

# Deterministic time is CP-SAT's own work count, so a build repeats exactly
# whatever the load of the machine. Each solve stops at this count.
LIMIT = 100.0


class SolveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stats:
    cell:        str
    stage:       str
    case:        str
    status:      str
    variables:   int
    constraints: int
    work:        float
    conflicts:   int
    limit:       float

    def line(self):
        return (f"{self.cell} {self.stage} {self.case}: {self.status}, "
                f"{self.variables} variables, {self.constraints} constraints, "
                f"work {self.work:.3f} of {self.limit:g}, {self.conflicts} conflicts")


# -----------------------------------------------------------------------------
# Records of the solves
# -----------------------------------------------------------------------------

# Every record goes to these observers too, whatever Log the generator passes
# down, so the build's solve log also holds a solve that raises.
OBSERVERS = []


@contextmanager
def observed(observer):
    """Pass each record of solve() and proven() to observer while inside."""
    OBSERVERS.append(observer)
    try:
        yield observer
    finally:
        OBSERVERS.remove(observer)


def record(log, stats):
    if log is not None:
        log.append(stats)
    for observer in list(OBSERVERS):
        observer(stats)
    return stats


class Log(list):
    """Solve records, printed as they come when echo is set."""

    def __init__(self, echo=None):
        super().__init__()
        self.echo = echo

    def append(self, stats):
        super().append(stats)
        if self.echo is not None:
            self.echo(stats.line())


def proven(log, cell, stage, case, reason, limit=LIMIT):
    """Record an INFEASIBLE answer found by counting, before any model."""
    stats = Stats(cell, stage, f"{case} ({reason})", "INFEASIBLE", 0, 0, 0.0, 0, limit)
    return record(log, stats)


# -----------------------------------------------------------------------------
# Solves
# -----------------------------------------------------------------------------

def model_size(model):
    proto = model.Proto()
    return len(proto.variables), len(proto.constraints)


def solve(model, cell, stage, case="", limit=LIMIT, conflicts=None, log=None, fixed_search=False,
          hint_search=False):
    """Solve a satisfaction model; OPTIMAL or INFEASIBLE, else SolveError."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = WORKERS
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    if conflicts is not None:
        solver.parameters.max_number_of_conflicts = conflicts
    # A routing model is seeded by a maze route. Searching from that hint
    # closed every routing model that the default search left undecided.
    if hint_search:
        solver.parameters.search_branching = cp_model.HINT_SEARCH
    if fixed_search:
        solver.parameters.search_branching = cp_model.FIXED_SEARCH
    status = solver.Solve(model)

    variables, constraints = model_size(model)
    response = solver.ResponseProto()
    stats = Stats(cell, stage, case, solver.StatusName(status), variables, constraints,
                  response.deterministic_time, response.num_conflicts, limit)
    record(log, stats)

    if status in (cp_model.OPTIMAL, cp_model.INFEASIBLE):
        return solver, stats
    raise SolveError(f"{cell}: {stage} {case} ended {stats.status} "
                     f"({variables} variables, {constraints} constraints, "
                     f"work {stats.work:.3f} of {limit:g}, {stats.conflicts} conflicts)")
