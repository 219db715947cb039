# ==============================================================================
# test_seeds.py : one seed option in every seeded deck, and its draws
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from bench import model_params
from model.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


@pytest.fixture
def header(tmp_path, monkeypatch):
    text = (CASES / "header_tt.spice").read_text().replace("$PDK_ROOT", PDK_ROOT)
    path = tmp_path / "header.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return path


def seed_lines(text):
    return [line for line in text.splitlines() if re.search(r"\bseed\s*=", line, re.I)]


def test_one_seed_each(header):
    for seed in (11, 12):
        lines = seed_lines(model_params.mismatch_header(seed))
        assert len(lines) == 1
        assert re.search(rf"\bseed={seed}\b", lines[0])
        assert "method=gear" in lines[0]


def test_injection_deck_one_seed(header, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_FCLK", "14e6")
    for seed in (11, 12):
        assert len(seed_lines(model_params.injection_deck(seed))) == 1


@pytest.mark.parametrize("options", ["method=gear reltol=1e-3", "seed=1\n.option seed=2"])
def test_header_without_one_seed_fails(header, options):
    text = header.read_text()
    header.write_text(re.sub(r"(?m)^\.option .*$", f".option {options}", text))
    with pytest.raises(MeasureError):
        model_params.mismatch_header(11)


def drain_current(folder, header_text):
    """Drain current of one mismatched kit NMOS at its operating point."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi\n" for name in OSDI))
    (folder / "draw.sp").write_text("\n".join([
        "one mismatched device",
        header_text,
        "vd d 0 0.6",
        "vg g 0 0.6",
        "xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        ".control",
        "op",
        "print -i(vd)",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", "draw.sp"], cwd=folder, capture_output=True, text=True, check=True)
    found = re.search(r"-i\(vd\)\s*=\s*(\S+)", result.stdout)
    assert found, result.stdout[-2000:]
    return float(found.group(1))


def test_two_seeds_two_draws(header, tmp_path):
    first = drain_current(tmp_path / "seed11", model_params.mismatch_header(11))
    again = drain_current(tmp_path / "seed11_again", model_params.mismatch_header(11))
    second = drain_current(tmp_path / "seed12", model_params.mismatch_header(12))
    assert first > 0
    assert again == first
    assert abs(second - first) > 1e-3 * first
