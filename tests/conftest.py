"""Shared fixtures"""

import os
from pathlib import Path

import pytest

from spangen import views
from spangen.blocks import BLOCKS

PAIRS = ("unit_pair_p", "unit_pair_n")


@pytest.fixture(scope="session", autouse=True)
def xschem_home():
    # Create the folder xschem keeps its state in
    folder = Path(os.environ.get("HOME", "/tmp"), ".xschem")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@pytest.fixture(scope="session")
def pair_layouts(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    layouts = {}
    for name in PAIRS:
        print(f"conftest: drawing {name} into {build}")
        layouts[name] = views.write_layout(BLOCKS[name](), build)
    return layouts
