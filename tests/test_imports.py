import ast
import importlib
import pkgutil
import re
import sys
from pathlib import Path

import pytest

import hubmatch

ROOT = Path(__file__).resolve().parent.parent
MODULES = sorted(module.name for module in pkgutil.iter_modules(hubmatch.__path__, "hubmatch."))
FOLDERS = ("hubmatch", "scripts", "layout", "tests", "spice")
NOT_FROM_PYPI = {"hubmatch", "sg13g2_pycell_lib"}  # the project's own package and the kit's PCell library


def imported(path):
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            yield from (alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            yield node.module.split(".")[0]


@pytest.mark.parametrize("name", MODULES)
def test_every_module_of_the_package_imports(name):
    importlib.import_module(name)


def test_the_package_lists_its_modules():
    assert {"hubmatch.post", "hubmatch.plots", "hubmatch.model_bench"} <= set(MODULES)


def test_make_deps_installs_every_package_the_python_imports():
    listed = re.search(r"^PY_PACKAGES := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert listed, "the Makefile has no PY_PACKAGES line"
    packages = {name for folder in FOLDERS for path in (ROOT / folder).rglob("*.py") for name in imported(path)}
    outside = packages - set(sys.stdlib_module_names) - NOT_FROM_PYPI
    assert {"numpy", "pytest", "klayout", "matplotlib"} <= outside
    assert outside <= set(listed.group(1).split())
