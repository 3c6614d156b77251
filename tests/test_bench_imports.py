import importlib

import pytest


@pytest.mark.parametrize("name", ["compression", "model", "mismatch", "offset_map", "trim", "crossings", "evm_long"])
def test_bench_script_imports(name):
    # Every name the model bench takes from the compression bench must still be there
    module = importlib.import_module(f"benches.{name}")
    if name == "model":
        for used in ("prescan", "start_reference", "levels_of"):
            assert hasattr(module.compression, used)
