import subprocess
import sys

import pytest

from ottsize import study

SIZES = (study.ROOT / study.SIZES).read_text()

VALUES = """row,where,value,unit,netlist
vcr,slow_85 vdd=2.5,{vcr_a},,layout
vcr,typ_85 vdd=3.0,{vcr_b},,layout
pce,slow_85 vdd=2.5,84.1,%,layout
pce,typ_85 vdd=3.0,86.2,%,layout
qrev,slow_0 vdd=3.3,{qrev_a},%,layout
qrev,typ_85 vdd=3.0,{qrev_b},%,layout
ibias,fast_85 vdd=3.3,{ibias_a},uA,layout
ibias,typ_85 vdd=3.0,{ibias_b},uA,layout
one_conduction,fast_85 vdd=3.3,{turns_a},,layout
one_conduction,typ_85 vdd=3.0,{turns_b},,layout
"""


TWO = {name: 2 for name in study.REPORTED}


def values_file(tmp_path, **numbers):
    fill = dict(vcr_a=0.866, vcr_b=0.887, qrev_a=2.45, qrev_b=1.4, ibias_a=43.5, ibias_b=33.3, turns_a=1, turns_b=1)
    fill.update(numbers)
    path = tmp_path / "values.csv"
    path.write_text(VALUES.format(**fill))
    return path


def test_committed_sets_apply():
    for entry in study.load_sets():
        text = study.changed(SIZES, entry["changes"])
        assert text.count("\n") == SIZES.count("\n")


def test_change_of_a_field_and_a_count():
    text = study.changed(SIZES, {"rect_cmp.timer_p.l": 4.0, "rect_cmp.mirror_units": 20})
    assert 'timer_p = { device = "sg13_hv_pmos", w = 0.3, l = 4.0, ng = 1 }' in text
    assert "\nmirror_units = 20\n" in text
    assert 'timer_n = { device = "sg13_hv_nmos", w = 0.5, l = 0.45, ng = 1 }' in text


@pytest.mark.parametrize("changes, message", [
    ({"nokit.timer_p.l": 4.0}, "no section"),
    ({"rect_cmp.timer.l": 4.0}, "not found once"),
    ({"rect_cmp.timer_p.x": 4.0}, "not found once"),
    ({"rect_cmp.timer_p.l": "long"}, "with a number"),
    ({"timer_p": 4.0}, "with a number"),
])
def test_bad_change_fails(changes, message):
    with pytest.raises(study.StudyError, match=message):
        study.changed(SIZES, changes)


def test_missing_sets_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not found"):
        study.load_sets(tmp_path / "none.toml")


def test_set_without_changes_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text('[[set]]\nname = "a"\nabout = "b"\n')
    with pytest.raises(study.StudyError, match="no changes"):
        study.load_sets(path)


def test_set_listed_twice_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text('[[set]]\nname = "a"\nabout = "b"\nchanges = {}\n' * 2)
    with pytest.raises(study.StudyError, match="twice"):
        study.load_sets(path)


@pytest.mark.parametrize("first, second", [(0.866, 0.887), (0.887, 0.866)])
def test_least_vcr_in_both_orders(tmp_path, first, second):
    found = study.worst(study.read_values(values_file(tmp_path, vcr_a=first, vcr_b=second)), TWO)
    assert found["vcr"][0] == 0.866
    assert found["vcr"][1] == ("slow_85 vdd=2.5" if first < second else "typ_85 vdd=3.0")


@pytest.mark.parametrize("first, second", [(2.45, 1.4), (1.4, 2.45)])
def test_most_reverse_charge_in_both_orders(tmp_path, first, second):
    found = study.worst(study.read_values(values_file(tmp_path, qrev_a=first, qrev_b=second)), TWO)
    assert found["qrev"][0] == 2.45


@pytest.mark.parametrize("first, second", [(43.5, 33.3), (33.3, 43.5)])
def test_most_current_in_both_orders(tmp_path, first, second):
    found = study.worst(study.read_values(values_file(tmp_path, ibias_a=first, ibias_b=second)), TWO)
    assert found["ibias"][0] == 43.5


@pytest.mark.parametrize("first, second, expected", [(1, 2, 2), (2, 1, 2), (0, 1, 0), (1, 0, 0), (1, 1, 1)])
def test_turn_ons_farthest_from_one(tmp_path, first, second, expected):
    found = study.worst(study.read_values(values_file(tmp_path, turns_a=first, turns_b=second)), TWO)
    assert found["one_conduction"][0] == expected


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not found"):
        study.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_values(values_file(tmp_path, ibias_a="4x.5"))


def test_nan_value_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_values(values_file(tmp_path, qrev_a="nan"))


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("figure,value\nvcr,0.9\n")
    with pytest.raises(study.StudyError, match="columns"):
        study.read_values(path)


def test_missing_row_fails(tmp_path):
    path = values_file(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ibias")))
    with pytest.raises(study.StudyError, match="no ibias row"):
        study.worst(study.read_values(path), TWO)


def test_missing_point_fails(tmp_path):
    path = values_file(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "fast_85" not in line))
    with pytest.raises(study.StudyError, match="ibias has 1 values, not 2"):
        study.worst(study.read_values(path), TWO)


def test_points_of_the_configuration():
    assert study.points() == {name: 18 for name in study.REPORTED}


@pytest.mark.parametrize("sets", ["rectifier_v2_sets.toml", "rectifier_stage_sets.toml"])
def test_v2_sets_apply_to_the_patched_copy(tmp_path, sets):
    entries = study.load_sets(study.ROOT / "study" / sets)
    copies = {}
    for entry in entries:
        assert study.patches(entry)[0] == "study/rectifier_v2.patch"
        key = tuple(study.patches(entry))
        if key not in copies:
            copies[key] = tmp_path / f"copy{len(copies)}"
            study.copy_project(copies[key])
            study.apply_patch(entry, copies[key])
        folder = copies[key]
        text = (folder / study.SIZES).read_text()
        assert "keeper_p" in text and "keeper_p" not in SIZES
        assert ("follower" in text) == ("study/rectifier_stage.patch" in key)
        path = tmp_path / f"{entry['name']}.toml"
        path.write_text(study.changed(text, entry["changes"]))
        check = subprocess.run([sys.executable, "-c", f"from ottsize import sizes; sizes.load({str(path)!r})"],
                               cwd=folder, capture_output=True, text=True)
        assert check.returncode == 0, check.stderr
    assert len(copies) > 1


def test_patches_apply_in_their_order(tmp_path):
    folder = tmp_path / "copy"
    study.copy_project(folder)
    entry = {"name": "both", "patch": ["study/rectifier_v2.patch", "study/rectifier_v2_rows.patch"]}
    study.apply_patch(entry, folder)
    assert "The order of both rows was chosen" in (folder / "ottsize/layout.py").read_text()
    reversed_folder = tmp_path / "reversed"
    study.copy_project(reversed_folder)
    with pytest.raises(study.StudyError, match="rectifier_v2_rows.patch does not apply"):
        study.apply_patch({"name": "reversed", "patch": entry["patch"][::-1]}, reversed_folder)


def test_missing_patch_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text('[[set]]\nname = "a"\nabout = "b"\npatch = "study/nothing.patch"\n'
                    'changes = { "rect_cmp.mirror_units" = 20 }\n')
    with pytest.raises(study.StudyError, match="not a file of the project"):
        study.load_sets(path)


def test_patch_that_does_not_apply_fails(tmp_path):
    folder = tmp_path / "copy"
    (folder / "design").mkdir(parents=True)
    (folder / study.SIZES).write_text(SIZES)
    with pytest.raises(study.StudyError, match="does not apply"):
        study.apply_patch({"name": "stale", "patch": "tests/cases/stale_view.patch"}, folder)
    assert (folder / study.SIZES).read_text() == SIZES
