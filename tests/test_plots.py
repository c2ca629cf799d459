from pathlib import Path

import pytest

from nil_settle import plots
from nil_settle.tables import Table, TableError

FIXTURE = Path(__file__).parent / "fixtures" / "tables"


def test_a_plot_is_drawn_from_the_fixture(tmp_path):
    output = tmp_path / "nfet.png"
    plots.plot_device(FIXTURE, "nfet_g5v0d10v5", ["tt"], output, lengths=(0.5, 2.0))
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_plot_of_a_corner_without_tables_fails(tmp_path):
    with pytest.raises(TableError):
        plots.plot_device(FIXTURE, "nfet_g5v0d10v5", ["ss_hot"], tmp_path / "nfet.png", lengths=(0.5,))


def test_the_curves_start_at_one_nanoampere_per_micrometre():
    table = Table.load(FIXTURE, "pfet_g5v0d10v5", "tt")
    gm_id, id_w, ft = plots.curves(table, 1.0)
    assert id_w.min() >= 1e-3
    assert len(gm_id) == len(id_w) == len(ft)
