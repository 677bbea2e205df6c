import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import bench_figures  # noqa: E402


class EdgeCalls:
    def __init__(self):
        self.tables = []

    def check(self, folder, *names):
        self.tables += names


@pytest.fixture(autouse=True)
def edge_calls(request, monkeypatch):
    """The figure tests' synthetic tables carry no sequencer lines, so there the edge
    check only records the tables it is given; tests/test_edges.py checks the check."""
    calls = EdgeCalls()
    if request.module.__name__.endswith("test_figures"):
        monkeypatch.setattr(bench_figures, "edges", calls)
    return calls
