# =============================================================================
# test_rule_deck.py: rule table against the kit's DRC deck
# =============================================================================

import pytest

from bulksense import rulecases
from bulksense.rulecases import AT_VALUE, STEP
from bulksense.rules import RULES

pytestmark = pytest.mark.deck

CASES = rulecases.build()[1]

# -----------------------------------------------------------------------------
# Listed misses
# -----------------------------------------------------------------------------

KNOWN_MISSES = [
    ("M1.c", STEP,
     "the deck's Cnt.h and M1.c1 checks also fire on every Cont that Metal1 "
     "does not cover, so this case cannot carry M1.c alone"),
    ("V1.c", STEP,
     "the deck's V1.c1 check repeats the 10 nm Metal1 enclosure of V1.c, so "
     "this case cannot carry V1.c alone"),
    ("LU.b", STEP,
     "the deck grows each substrate tie by 20 um and flags only N+ Activ that "
     "the grown tie does not touch, so Activ whose near side is in reach is "
     "never reported"),
]

MISSES = {(rule, variant): reason for rule, variant, reason in KNOWN_MISSES}

# -----------------------------------------------------------------------------
# Deck run
# -----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def deck(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("rule_deck")
    gds = folder / "rulecases.gds"
    cases = rulecases.write(gds)
    run = rulecases.run_deck(gds, folder / "drc")
    report = rulecases.read_lyrdb(run.report, expect=[row.name for row in RULES])
    found, strays = rulecases.attribute(report.markers, cases)

    # output capture is lifted so the wall time shows without -s
    line = f"kit deck: {run.seconds:.1f} s wall for {len(cases)} cases"
    plugins = request.config.pluginmanager
    reporter = plugins.getplugin("terminalreporter")
    capture = plugins.getplugin("capturemanager")
    if reporter is not None and capture is not None:
        with capture.global_and_fixture_disabled():
            reporter.write_line("")
            reporter.write_line(line)
    else:
        print(line)

    return {"report": report, "found": found, "strays": strays, "cases": cases}


def case_problem(case, markers):
    seen = sorted({marker.rule for marker in markers})
    if case.variant == AT_VALUE:
        if seen:
            return f"{case.name} ({case.drawn}) is flagged: {', '.join(seen)}"
        return None
    if case.rule not in seen:
        return f"{case.name} ({case.drawn}) is not flagged as {case.rule} (seen: {', '.join(seen) or 'none'})"
    others = [rule for rule in seen if rule != case.rule]
    if others:
        return f"{case.name} ({case.drawn}) also carries {', '.join(others)}"
    return None


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_deck_report_covers_table(deck):
    report = deck["report"]
    assert report.top_cell == rulecases.TOP_CELL
    assert {row.name for row in RULES} <= report.categories
    assert {case.rule for case in deck["cases"]} == {row.name for row in RULES}


def test_markers_lie_in_cases(deck):
    strays = [f"{marker.rule} at {marker.box}" for marker in deck["strays"]]
    assert not strays, "markers outside every case: " + "; ".join(strays)
    cells = {marker.cell for marker in deck["report"].markers}
    assert cells <= {rulecases.TOP_CELL}


@pytest.mark.parametrize("case", CASES, ids=[case.name.replace(" ", "-") for case in CASES])
def test_case(deck, case):
    problem = case_problem(case, deck["found"][case])
    reason = MISSES.get((case.rule, case.variant))
    if reason is None:
        assert problem is None, problem
    elif problem is None:
        pytest.fail(f"listed miss {case.name} now passes, so it must leave KNOWN_MISSES")
    else:
        pytest.xfail(f"listed miss: {reason} ({problem})")


def test_known_misses_name_cases():
    names = {(case.rule, case.variant) for case in CASES}
    assert set(MISSES) <= names
    assert len(MISSES) == len(KNOWN_MISSES)
