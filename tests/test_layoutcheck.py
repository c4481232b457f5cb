import sys
from pathlib import Path

import pytest

from ambra import cli, layoutcheck

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ring_pair  # noqa: E402
from ring_pair import Row  # noqa: E402

REAL = Path("build/sky130/layout/sa_latch.gds")


def run(tmp_path, cell="ring_pair", **options):
    path = ring_pair.write(tmp_path / "case.gds", **options)
    return {(item.pair, item.name): item.passed for item in layoutcheck.check(path, cell)}


def failed(results):
    return sorted(key for key, passed in results.items() if not passed)


def test_good_ring_and_pair_pass(tmp_path):
    assert failed(run(tmp_path)) == []


def test_pair_in_a_turned_subcell_passes(tmp_path):
    assert failed(run(tmp_path, cell="top", wrap=True)) == []


# RING
@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
def test_one_grid_step_gap_opens_the_ring(tmp_path, kind):
    assert failed(run(tmp_path, **{kind.lower(): Row(gap=0.005)})) == [(kind, "ring")]


# CONTACTS
@pytest.mark.parametrize("bare, fails", [(1.0, False), (1.005, True)])
def test_bare_stretch_limit(tmp_path, bare, fails):
    assert failed(run(tmp_path, nmos=Row(bare=bare))) == ([("NMOS", "contacts")] if fails else [])


def test_contacts_without_li_do_not_count(tmp_path):
    assert failed(run(tmp_path, pmos=Row(li=False))) == [("PMOS", "contacts")]


# CENTROID
@pytest.mark.parametrize("kind, device, dx, dy", [("NMOS", "A", 1, 0), ("NMOS", "B", -1, 0),
                                                  ("PMOS", "A", 0, -1), ("PMOS", "B", 0, 1)])
@pytest.mark.parametrize("offset, fails", [(0.006, True), (0.004, False)])
def test_centroid_limit(tmp_path, kind, device, dx, dy, offset, fails):
    row = Row(shift=(device, dx * offset, dy * offset))
    assert failed(run(tmp_path, **{kind.lower(): row})) == ([(kind, "centroid")] if fails else [])


@pytest.mark.parametrize("pattern", ["DABBAAD", "DABBABD"])
def test_unequal_pair_fails(tmp_path, pattern):
    assert ("NMOS", "centroid") in failed(run(tmp_path, nmos=Row(pattern=pattern)))


# DUMMIES
@pytest.mark.parametrize("pattern", ["ABBAD", "DABBA"])
def test_missing_dummy_fails(tmp_path, pattern):
    assert failed(run(tmp_path, nmos=Row(pattern=pattern))) == [("NMOS", "dummies")]


# INPUTS THAT CANNOT BE CHECKED
def test_unreadable_inputs_raise(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n" * 20)
    truncated = ring_pair.write(tmp_path / "truncated.gds")
    truncated.write_bytes(truncated.read_bytes()[:-200])
    for path in (empty, garbled, truncated, tmp_path / "missing.gds"):
        with pytest.raises(layoutcheck.LayoutCheckError):
            layoutcheck.check(path, "ring_pair")


@pytest.mark.parametrize("options, message", [
    ({"cell": "sa_latch"}, "no cell sa_latch"),
    ({"skip": ("licon",)}, "nothing on licon"),
    ({"skip": tuple(ring_pair.LAYERS)}, "nothing on"),
    ({"nmos": Row(gap=2.0)}, "found 0 tap rings around NMOS"),
])
def test_uncheckable_layout_raises(tmp_path, options, message):
    cell = options.pop("cell", "ring_pair")
    path = ring_pair.write(tmp_path / "case.gds", **options)
    with pytest.raises(layoutcheck.LayoutCheckError, match=message):
        layoutcheck.check(path, cell)


def test_command_exit_status(tmp_path, capsys):
    folder = tmp_path / "sky130" / "layout"
    folder.mkdir(parents=True)
    ring_pair.write(folder / "ring_pair.gds")
    ring_pair.write(folder / "open_pair.gds", nmos=Row(gap=0.005), cell="open_pair")
    command = ["check-layout", "--build", str(tmp_path), "--cell"]
    assert cli.main(command + ["ring_pair"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT RULES PASS"
    assert cli.main(command + ["open_pair"]) == 1
    output = capsys.readouterr().out.splitlines()
    assert len(output) == 9 and output[-1] == "LAYOUT RULES FAIL"
    assert cli.main(command + ["missing"]) == 2
    assert cli.main(["check-layout", "--kit", "nokit", "--build", str(tmp_path), "--cell", "ring_pair"]) == 2
    assert "PASS" not in capsys.readouterr().out


def test_drawn_latch_passes():
    if not REAL.exists():
        pytest.fail(f"{REAL} is missing: run make layout first")
    assert failed({(item.pair, item.name): item.passed for item in layoutcheck.check(REAL, "sa_latch")}) == []
