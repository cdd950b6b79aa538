"""Shared fixtures: the CI sample (relosc.benches.sample), simulated once per session in one
process pool and shared by every test that needs a whole-block simulation, and by the
specification check that `make test` runs after pytest.

When a collected test needs the sample, it is started in the background as soon as
collection ends, and the tests that need it run last: the layout gates (DRC, LVS,
extraction), mostly one process at a time, run beside the sample's pool meanwhile."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from relosc.benches import sample

_BG: dict = {}


def _needs(item) -> bool:
    return "ci_sample" in getattr(item, "fixturenames", ())


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=_needs)       # stable: the tests that wait for the sample last


def pytest_collection_finish(session):
    if any(_needs(i) for i in session.items) and "future" not in _BG:
        _BG["pool"] = ThreadPoolExecutor(1)
        _BG["future"] = _BG["pool"].submit(sample.measure)


@pytest.fixture(scope="session")
def ci_sample():
    fut = _BG.get("future") or ThreadPoolExecutor(1).submit(sample.measure)
    return fut.result()
