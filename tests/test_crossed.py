# ============================================================================
# test_crossed.py  Crossed-corner record: row lines and configuration
# ============================================================================

import tomllib

from arosh import crossed

# A run's output, cut down
OUTPUT = """\
disc_window fs_hot: up=0.0029921, window_mv=6.6069
row disc_window_hysteresis, missed on the schematic: 6.606949 mV (at least 24) at fs_hot
row charge_gain, met on the schematic: 8.05269 mV/fC (at least 6.8, at most 9.2) at fs_hot
row enc, not measured: 1 of 1 runs gave no value
Not a sign-off.
"""


def test_rows_keep_verdict_and_order():
    rows = crossed.parse_rows(OUTPUT)
    assert [r[0] for r in rows] == ["disc_window_hysteresis", "charge_gain", "enc"]
    assert [r[1] for r in rows] == ["missed", "met", "not measured"]
    assert rows[0][2].startswith("on the schematic: 6.606949 mV")


def test_figure_lines_are_not_rows():
    assert crossed.parse_rows("disc_window fs_hot: window_mv=6.6\n") == []


def test_garbled_output_gives_no_rows():
    assert crossed.parse_rows("rows disc_window, fine\nrow\n\x00\n") == []


def test_configuration_adds_every_corner():
    config = tomllib.loads(crossed.config_text("signoff/arosh.toml", crossed.CORNERS))
    assert config["include"] == "signoff/arosh.toml"
    names = [c["name"] for c in config["corner"]]
    assert names == [c[0] for c in crossed.CORNERS]
    fs_hot = config["corner"][names.index("fs_hot")]
    assert (fs_hot["process"], fs_hot["vdd"], fs_hot["temp"]) == ("fs", 1.9, 105)
    assert (fs_hot["res"], fs_hot["cap"]) == ("low", "low")


def test_configuration_leaves_out_defined_corners():
    text = crossed.config_text("signoff/arosh.toml", crossed.WAKEUP_CORNERS, ["ss_cold", "ff_hot"])
    names = [c["name"] for c in tomllib.loads(text)["corner"]]
    assert "ss_cold" not in names and "ff_hot" not in names
    assert len(names) == len(crossed.WAKEUP_CORNERS) - 2


def test_typical_corners_have_typical_passives():
    config = tomllib.loads(crossed.config_text("signoff/arosh.toml", crossed.WAKEUP_CORNERS))
    for corner in config["corner"]:
        assert ("res" in corner) == (corner["process"] != "tt"), corner["name"]


def test_corner_names_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n')
    (tmp_path / "project.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                           '[[corner]]\nname = "fs_hot"\n')
    assert crossed.corner_names(tmp_path / "project.toml") == ["fs_hot", "tt", "ss_cold"]


def test_corners_stay_in_the_specified_ranges():
    for name, process, vdd, temp, res, cap, _ in crossed.CORNERS + crossed.WAKEUP_CORNERS:
        assert 1.7 <= vdd <= 1.9, name
        assert -40 <= temp <= 105, name
        assert process in ("ss", "ff", "sf", "fs", "tt"), name
        if process == "tt":
            assert res is None and cap is None, name
        else:
            assert res in ("high", "low") and res == cap, name


def test_wakeup_record_holds_every_crossing():
    crossings = {(p, v, t) for _, p, v, t, *_ in crossed.WAKEUP_CORNERS}
    assert crossings == {(p, v, t) for p in ("tt", "ss", "ff") for v in (1.7, 1.9) for t in (-40, 105)}
    for name, process, vdd, temp, res, cap, _ in crossed.WAKEUP_CORNERS:
        assert res == {"tt": None, "ss": "high", "ff": "low"}[process], name


def test_locked_corners_keep_their_definition():
    limits = tomllib.loads(open("signoff/arosh.limits.toml").read())
    locked = {c["name"]: c for c in limits["corner"]}
    for name, process, vdd, temp, res, cap, _ in crossed.CORNERS + crossed.WAKEUP_CORNERS:
        if name in locked:
            corner = locked[name]
            assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp), name
            assert corner.get("res") == res and corner.get("cap") == cap, name


def test_netlists_name_drawn_cells(tmp_path):
    config = tmp_path / "arosh.toml"
    config.write_text('[[cell]]\nname = "arosh_disc"\nlayout = "build/gds/arosh_disc.gds"\n'
                      '[[cell]]\nname = "arosh_bias"\nlayout = ""\n')
    assert crossed.netlists(config) == "on the schematic, with arosh_disc from its extracted layout"
    config.write_text('include = "signoff/arosh.limits.toml"\n')
    assert crossed.netlists(config) == "on the schematic"
