"""Shared test set-up. Nothing may be skipped: a figure not yet met belongs in docs/pending.yaml, and a
skipped or xfailed test fails the session here."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

_skipped: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped:
        _skipped.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _skipped:
        print("\nskipped or xfailed tests are not allowed (put unmet figures in docs/pending.yaml):")
        for n in _skipped:
            print("  ", n)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


@pytest.fixture(scope="session")
def root() -> Path:
    return ROOT
