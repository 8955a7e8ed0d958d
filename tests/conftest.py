"""Shared test helpers"""

import importlib.util
from pathlib import Path

BENCHES = Path(__file__).parent.parent / "benches"


def bench_script(name):
    """Import a bench's post script as a module."""
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
