# =============================================================================
# negotiate.py: routing plan of every net by negotiated congestion
# =============================================================================

from bulksense.solver.route import COST, candidates, maze, supply_of

# rounds and prices
ROUNDS         = 400
PRESENT_FIRST  = 1.0
PRESENT_GROWTH = 1.2
HISTORY_STEP   = 2.0


def bridged(board, path, usable):
    """A route with a bridge added for every two of its elements that need
    one, where one is usable."""
    path = set(path)
    for number in sorted(path):
        for (first, second), options in board.bridged_of.get(number, ()):
            if isinstance(second, tuple) or first not in path or second not in path:
                continue
            if path & set(options):
                continue
            for option in sorted(options):
                if option in usable:
                    path.add(option)
                    break
    return path


def price_of(cost, history, taken, present):
    """Price added to an element's cost: its history and the other nets that
    hold it now, both growing with the rounds."""
    return (cost + history) * (1.0 + present * taken) - cost


def unsettled(routes, prints, net_of, apart_of, runs=()):
    """Elements still shared: those in the footprint of another net's route,
    the very elements of another job of the same net, every two elements of
    one route that may not stand together, and every window of edges beside
    a rail that one net's routes fill (M1.e)."""
    shared = set()
    drawn = {}
    for name in sorted(routes):
        drawn.setdefault(net_of[name], set()).update(routes[name])
    for window in runs:
        for numbers in drawn.values():
            if numbers.issuperset(window):
                shared.update(window)
    for name in sorted(routes):
        numbers = routes[name]
        for number in sorted(numbers):
            for other in apart_of.get(number, ()):
                if other in numbers:
                    shared.add(number)
                    shared.add(other)
        for other in sorted(prints):
            if other == name:
                continue
            if net_of[other] != net_of[name]:
                shared |= numbers & prints[other]
            else:
                shared |= numbers & routes[other]
    return shared


def plan(board, jobs, rounds=ROUNDS):
    """Maze routes of every job in which no element stands in the footprint
    of another net's route: each round routes every job again, with a price
    on the elements other nets use now and on those shared in past rounds.
    Returns ({job name: numbers}, rounds), or (None, rounds) when the plan
    does not settle within the count or a terminal cannot be reached."""
    found = board.found
    net_of = {job.name: job.net for job in jobs}

    # Each terminal keeps the contacts chosen for it, and no other contact
    # is offered, as the routing model may move them only within its own
    # net.
    usable = {job.name: [number for number in candidates(board, job)
                         if found[number].kind not in ("dcon", "gcon")] for job in jobs}
    usable_set = {name: set(numbers) for name, numbers in usable.items()}
    contacts = {job.name: sorted(number for group in job.groups
                                 for number in board.access.get(group.node, ())) for job in jobs}
    apart_of = board.apart_of
    runs_of = {}
    for window in board.rules.runs:
        for number in window:
            runs_of.setdefault(number, []).append(window)

    routes = {}
    prints = {}
    history = {}
    present = PRESENT_FIRST
    for round_number in range(1, rounds + 1):
        for job in jobs:
            routes.pop(job.name, None)
            prints.pop(job.name, None)

            # A job of the same net holds only its very elements, as each
            # model draws only its own.
            taken = {}
            for name in sorted(prints):
                marks = routes[name] if net_of[name] == job.net else prints[name]
                for number in marks:
                    taken[number] = taken.get(number, 0) + 1

            def price(number):
                return price_of(COST[found[number].kind], history.get(number, 0.0),
                                taken.get(number, 0), present)

            # A tree kept clear of its own pairs and runs can shut itself
            # out of a terminal; the maze without those checks, and then
            # without prices, is taken instead, and a terminal that none
            # reaches ends the plan.
            path = None
            for priced, checked in ((price, runs_of), (price, None), (None, None)):
                path = maze(found, usable[job.name], job, supply_of(job), apart_of, board.access,
                            price=priced, whole=True, fixed=board.fixed_owner, runs_of=checked)
                if path is not None:
                    break
            if path is None:
                return None, round_number
            path = bridged(board, path, usable_set[job.name]) | set(contacts[job.name])
            routes[job.name] = path
            prints[job.name] = board.footprint(path)

        shared = unsettled(routes, prints, net_of, apart_of, board.rules.runs)
        if not shared:
            return routes, round_number
        for number in sorted(shared):
            history[number] = history.get(number, 0.0) + HISTORY_STEP
        present *= PRESENT_GROWTH
    return None, rounds
