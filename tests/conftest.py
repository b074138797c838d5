import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(autouse=True)
def repo_root(monkeypatch):
    # every test starts at the repo root, whatever folder an earlier test left
    monkeypatch.chdir(ROOT)
