import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench at typ_1p20V_27C, with tmp_path as its folder."""
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typ_1p20V_27C"}.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path
