"""Shared fixtures: the CI sample (relosc.benches.sample), simulated once per session in one
process pool and shared by every test that needs a whole-block simulation, and by the
specification check that `make test` runs after pytest; and the spec faults' benches
(tests/faultlib.py: each on a patched copy of the tree, each bench a subprocess of its own).

When a collected test needs either, it is started in the background as soon as collection
ends, and the tests that need them run last: the layout gates (DRC, LVS, extraction), mostly
one process at a time, run beside the simulations meanwhile."""
from concurrent.futures import ThreadPoolExecutor

import pytest

import faultlib
from relosc.benches import sample

_BG: dict = {}


def _needs(item, fixture: str = "ci_sample") -> bool:
    return fixture in getattr(item, "fixturenames", ())


def pytest_collection_modifyitems(session, config, items):
    # stable: the tests that wait for the spec faults' benches, then those that wait for the sample, last
    items.sort(key=lambda i: 2 if _needs(i) else 1 if _needs(i, "fault_benches") else 0)


def pytest_collection_finish(session):
    if session.config.getoption("collectonly"):     # nothing runs: start nothing
        return
    if any(_needs(i) for i in session.items) and "future" not in _BG:
        _BG["pool"] = ThreadPoolExecutor(1)
        _BG["future"] = _BG["pool"].submit(sample.measure)
    if any(_needs(i, "fault_benches") for i in session.items) and "faults" not in _BG:
        _BG["faults"] = faultlib.SpecFaultRuns()


@pytest.fixture(scope="session")
def ci_sample():
    fut = _BG.get("future") or ThreadPoolExecutor(1).submit(sample.measure)
    return fut.result()


@pytest.fixture(scope="session")
def fault_benches():
    if "faults" not in _BG:
        _BG["faults"] = faultlib.SpecFaultRuns()
    return _BG["faults"]
