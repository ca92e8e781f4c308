import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import picramp_model_params as params  # noqa: E402


def tree(root):
    (root / "benches").mkdir()
    (root / "spice").mkdir()
    (root / "benches" / "hold.sp").write_text("hold deck\n")
    (root / "spice" / "picramp_column.spice").write_text(".subckt picramp_column a b\n.ends\n")
    (root / "header.spice").write_text("* tt\n.temp 27\n")
    (root / "cells.spice").write_text("* The cells of bench column\n.subckt picramp_ramp a\n.ends\n")


def test_the_bench_named_in_the_netlist_comment_does_not_matter(tmp_path):
    tree(tmp_path)
    first = params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt")
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n.subckt picramp_ramp a\n.ends\n")
    assert params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt") == first


def test_a_changed_circuit_deck_or_corner_changes_the_key(tmp_path):
    tree(tmp_path)
    key = params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt")
    (tmp_path / "benches" / "hold.sp").write_text("hold deck, edited\n")
    edited = params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt")
    assert edited != key
    (tmp_path / "cells.spice").write_text("* The cells of bench column\n.subckt picramp_ramp b\n.ends\n")
    circuit = params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt")
    assert circuit != edited
    assert params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.62, "tt") != circuit


def test_a_missing_netlist_fails(tmp_path):
    tree(tmp_path)
    with pytest.raises(FileNotFoundError):
        params.extraction_key(tmp_path, tmp_path / "header.spice", tmp_path / "none.spice", 1.8, "tt")
