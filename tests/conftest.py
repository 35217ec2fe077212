"""Shared test fixtures."""

import re
import shutil
from pathlib import Path

import pytest

# the package keeps numpy's BLAS on one thread, so import it before any test imports numpy
import smidge  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def tmp_path(request):
    # Keep run folders under build/, beside the benches' runs, rather than in the
    # system's temporary folder.
    folder = ROOT / "build" / "tests" / re.sub(r"\W+", "_", request.node.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def progress(request):
    """Print a line on the terminal at once, past pytest's capture."""
    plugins = request.config.pluginmanager
    capture = plugins.get_plugin("capturemanager")
    reporter = plugins.get_plugin("terminalreporter")

    def say(message):
        with capture.global_and_fixture_disabled():
            reporter.write_line(f"{request.node.name}: {message}")
    return say
