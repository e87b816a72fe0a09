import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))


def load_script(path):
    """A script that is not a package module (doc/, tests/cases/), imported by path."""
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _generator():
    return load_script(CASES / "make_cases.py")


@pytest.fixture(scope="session")
def doc_script():
    """Loader of the scripts under doc/ by name."""
    return lambda name: load_script(ROOT / "doc" / f"{name}.py")


@pytest.fixture(scope="session")
def cases():
    """Folder of the generated raw files; rebuilt with ngspice when one is missing."""
    generator = _generator()
    wanted = [name for _, outputs in generator.DECKS.values() for name in outputs]
    if any(not (CASES / name).exists() for name in wanted):
        generator.main()
    return CASES


def run_cli(module, *arguments, signoff_dir=None):
    """Run python3 -m meas.MODULE from the repository root."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "-m", f"meas.{module}", *arguments],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=120)
    return result


def figures(stdout):
    """[(name, value)] from the `name = value` lines."""
    found = []
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        found.append((name, float(value)))
    return found


def write_raw(path, vectors, kinds=None, plotname="Transient Analysis"):
    """Write a binary ngspice raw file from {name: array}; first entry is the scale."""
    names = list(vectors)
    complex_data = any(np.iscomplexobj(values) for values in vectors.values())
    points = len(vectors[names[0]])
    kinds = kinds or {}
    lines = ["Title: test record", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name]) for name in names])
    if complex_data:
        table = np.stack([table.real, table.imag], axis=-1)
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
    return path


@pytest.fixture
def cli():
    return run_cli


@pytest.fixture
def read_figures():
    return figures


@pytest.fixture
def raw_writer():
    return write_raw
