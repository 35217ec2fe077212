"""Shared test fixtures."""

import os

# keep numpy's BLAS on one thread before any test imports it
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import re  # noqa: E402
import shutil  # noqa: E402
from pathlib import Path  # noqa: E402

import pytest  # noqa: E402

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
