import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    # a Runner moves the process into its run folder, so every test starts and ends at the repo root
    monkeypatch.chdir(ROOT)
