"""Both model sets of the kit on the built cells (unro.views.models): the report is the committed
one, the continuous set agrees with the Liberty made from it, and the two sets really differ (the
benches did switch model files)."""
from __future__ import annotations

import pytest

from unro import ROOT
from unro.views import models, resim

from conftest import committed


@pytest.fixture(scope="session")
def both(built):
    """What `make docs` measured on both sets (unro.views.models.write saves it beside the report)."""
    import json
    from conftest import made
    made("docs")
    path = models.WORK / "result.json"
    if not path.is_file():
        pytest.fail(f"{path}: the docs stage left no model-set results")
    return json.loads(path.read_text())


def test_report_is_committed(both):
    assert models.report(both).encode() == committed(ROOT / "reports" / "models.md")


def test_continuous_set_agrees_with_the_liberty(both):
    rows = both["continuous"]["liberty"]
    assert len(rows) >= 4 * 10
    bad = [(c, k, tab, sim) for c, k, tab, sim in rows if abs(sim / tab - 1) > resim.TOLERANCE]
    assert bad == []


def test_the_sets_differ(both):
    a, b = both["continuous"], both["micro-binned"]
    assert a["balance"].keys() == b["balance"].keys() and a["balance"]
    assert any(abs(x / y - 1) > 0.01 for x, y in zip(a["codes"]["csdly"], b["codes"]["csdly"]))


def test_a_missing_model_file_is_named(tmp_path):
    with pytest.raises(FileNotFoundError, match="nowhere.spice"):
        models._use(str(tmp_path / "nowhere.spice"))
