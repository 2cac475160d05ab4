import pytest

from ottsize import margins
from ottsize.margins import Point, Value

ROOT = margins.ROOT
CASES = ROOT / "tests/cases"
FIXTURES = ROOT / "tests/fixtures"
CASE = "tests/cases/margins.toml"
BASE = (CASES / "margins.values.csv").read_text()

# spec/values.csv of `signoff sim signoff/rectifier.toml steady --schematic --samples 0 --corner typ_85
# --at vdd=3.0` at commit 547bf43 on 2026-12-24, the schematic of Rectifier v1 at one point
SCHEMATIC_VALUES = FIXTURES / "values_schematic_547bf43.csv"

# spec/values.csv of the whole sign-off run of commit 626fa43, on the RC-extracted netlist
LAYOUT_VALUES = FIXTURES / "values_626fa43.csv"


def values_file(tmp_path, changes=None, drop=(), extra="", name="values.csv"):
    """The case's values with some replaced by row,where, some left out and lines added at the end."""
    changes = changes or {}
    lines = []
    for line in BASE.splitlines():
        row, where, value, unit, netlist = line.split(",")
        key = f"{row},{where}"
        if key in drop or row in drop:
            continue
        lines.append(",".join([row, where, str(changes.get(key, value)), unit, netlist]))
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def pending_file(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nrectifier:spec:pce_agree   signoff's own row\n" + text)
    return path


def run(capsys, name, values, pending, configuration=CASE):
    status = margins.main([name, *map(str, values), "--configuration", str(configuration),
                           "--pending", str(pending), "--root", str(ROOT)])
    output = capsys.readouterr()
    return status, output.out, output.err


def states(output):
    found = {}
    for line in output.splitlines()[2:]:
        if line.startswith(("fail:", "MARGINS")):
            break
        found[line.split()[0]] = line.split()[-1]
    return found


def case_rows(*names):
    rows = {row.name: row for row in margins.read_configuration(CASE, ROOT).rows}
    return [rows[name] for name in names]


def test_case_meets_every_row(tmp_path, capsys):
    status, output, _ = run(capsys, "schematic", [values_file(tmp_path)], pending_file(tmp_path))
    assert status == 0
    assert output.splitlines()[-1] == "MARGINS PASS"
    assert states(output) == dict.fromkeys(["pce", "qrev", "startup", "drive", "one_conduction"], "met")


def test_case_margins_and_worst_points(tmp_path):
    found = margins.row_margins([values_file(tmp_path)], "schematic", CASE, ROOT)
    assert found["pce"].point == Point("slow", 2.5)
    assert found["pce"].margin == pytest.approx(13.0)
    assert found["pce"].relative == pytest.approx(0.2)
    assert found["qrev"].point == Point("slow", 3.3)
    assert found["qrev"].margin == pytest.approx(2.0)
    assert found["startup"].point == Point("slow", 2.5)
    assert found["one_conduction"].margin == 0


def test_case_sets():
    configuration = margins.read_configuration(CASE, ROOT)
    assert configuration.corners == ("typ", "slow")
    names = [row.name for row in margins.members(configuration, "schematic")]
    assert names == ["pce", "qrev", "startup", "drive", "one_conduction"]
    names = [row.name for row in margins.members(configuration, "layout")]
    assert names == ["pce", "qrev", "startup", "qrev_mismatch", "model_pce", "drive", "one_conduction"]


@pytest.mark.parametrize("key, value, state", [
    ("pce,slow vdd=2.5", 64.999, "missed"),
    ("pce,slow vdd=2.5", 65.0, "met"),
    ("pce,slow vdd=2.5", 65.001, "met"),
    ("qrev,typ vdd=3.0", 5.001, "missed"),
    ("qrev,typ vdd=3.0", 5.0, "met"),
    ("qrev,typ vdd=3.0", 4.999, "met"),
    ("startup,slow vdd=3.3", 20.001, "missed"),
    ("startup,slow vdd=3.3", 19.999, "met"),
    ("drive,typ vdd=2.5", 1.001, "missed"),
    ("drive,typ vdd=2.5", 0.999, "met"),
    ("one_conduction,slow vdd=3.0", 0.999, "missed"),
    ("one_conduction,slow vdd=3.0", 0, "missed"),
    ("one_conduction,slow vdd=3.0", 1.001, "missed"),
    ("one_conduction,slow vdd=3.0", 2, "missed"),
])
def test_value_just_past_each_limit(tmp_path, capsys, key, value, state):
    path = values_file(tmp_path, {key: value})
    status, output, _ = run(capsys, "schematic", [path], pending_file(tmp_path))
    row = key.split(",")[0]
    assert states(output)[row] == state
    assert status == (1 if state == "missed" else 0)
    if state == "missed":
        assert f"fail: row {row} misses" in output
        assert f"at {key.split(',')[1]}" in output


def test_negative_value_under_a_lone_max_is_missed(tmp_path, capsys):
    status, output, _ = run(capsys, "schematic", [values_file(tmp_path, {"qrev,typ vdd=2.5": -0.1})],
                            pending_file(tmp_path))
    assert status == 1
    assert states(output)["qrev"] == "missed"


def test_one_conduction_margin_on_both_sides():
    row, = case_rows("one_conduction")
    below = margins.worst([row], [Value("one_conduction", Point("typ", 2.5), 0.0, "", "layout", "a")], "layout")
    above = margins.worst([row], [Value("one_conduction", Point("typ", 2.5), 3.0, "", "layout", "a")], "layout")
    assert below["one_conduction"].margin == -1
    assert above["one_conduction"].margin == -2


@pytest.mark.parametrize("name, unit, first, second, expected", [
    ("pce", "%", (Point("typ", 2.5), 79.0), (Point("slow", 3.0), 78.0), Point("slow", 3.0)),
    ("qrev", "%", (Point("typ", 2.5), 3.0), (Point("slow", 3.0), 4.0), Point("slow", 3.0)),
    ("qrev_mismatch", "%", (Point("typ", 2.5, 1), 1.5), (Point("typ", 2.5, 3), 4.5), Point("typ", 2.5, 3)),
    ("one_conduction", "", (Point("typ", 3.3), 1.0), (Point("slow", 3.3), 2.0), Point("slow", 3.3)),
])
@pytest.mark.parametrize("swapped", [False, True])
def test_worst_point_and_sample_in_both_orders(name, unit, first, second, expected, swapped):
    rows = case_rows(name)
    values = [Value(name, point, value, unit, "layout", "case") for point, value in (first, second)]
    if swapped:
        values.reverse()
    found = margins.worst(rows, values, "layout")[name]
    assert found.point == expected
    assert found.value == dict((first, second))[expected]


def test_equal_margins_keep_the_first_in_file_order():
    rows = case_rows("pce")
    values = [Value("pce", Point("slow", 3.3), 70.0, "%", "layout", "a"),
              Value("pce", Point("typ", 2.5), 70.0, "%", "layout", "b")]
    assert margins.worst(rows, values, "layout")["pce"].point == Point("slow", 3.3)


def test_missing_values_file_fails(tmp_path, capsys):
    status, output, error = run(capsys, "schematic", [tmp_path / "none.csv"], pending_file(tmp_path))
    assert status == 1
    assert "values file not found" in error
    assert output.splitlines()[-1] == "MARGINS FAIL"


def test_missing_configuration_fails(tmp_path, capsys):
    status, _, error = run(capsys, "schematic", [values_file(tmp_path)], pending_file(tmp_path),
                           configuration=tmp_path / "none.toml")
    assert status == 1
    assert "configuration not found" in error


def test_missing_include_fails(tmp_path, capsys):
    configuration = tmp_path / "rectifier.toml"
    configuration.write_text('include = "tests/cases/no_such.limits.toml"\n')
    status, _, error = run(capsys, "schematic", [values_file(tmp_path)], pending_file(tmp_path), configuration)
    assert status == 1
    assert "no_such.limits.toml" in error


def test_missing_pending_list_fails(tmp_path, capsys):
    status, _, error = run(capsys, "schematic", [values_file(tmp_path)], tmp_path / "pending")
    assert status == 1
    assert "pending list not found" in error


def test_pending_key_without_reason_fails(tmp_path, capsys):
    status, _, error = run(capsys, "schematic", [values_file(tmp_path)],
                           pending_file(tmp_path, "ottsize:schematic:pce\n"))
    assert status == 1
    assert "has no reason" in error


@pytest.mark.parametrize("line, message", [
    ("pce,typ vdd=2.5,80.0,%", "4 columns"),
    ("pce,typ vdd=2.5,80.0,%,schematic,again", "6 columns"),
    ("", "0 columns"),
    ("pce,typ vdd=2.5,eighty,%,schematic", "not a number"),
    ("pce,typ vdd=2.5,nan,%,schematic", "not a number"),
    ("pce,typ vdd=2.5,,%,schematic", "not a number"),
    ("pce,typ at 2.5,80.0,%,schematic", "is neither"),
    ("pce,typ vdd=2.5 sample 0,80.0,%,schematic", "is neither"),
    ("pce,typ vdd=low,80.0,%,schematic", "is neither"),
    ("pce,typ vdd=2.5,80.0,uA,schematic", "in uA, the row in %"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    path = values_file(tmp_path, drop=["pce,typ vdd=2.5"], extra=line + "\n")
    status, output, error = run(capsys, "schematic", [path], pending_file(tmp_path))
    assert status == 1
    assert message in error
    assert output.splitlines()[-1] == "MARGINS FAIL"


def test_wrong_header_fails(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(BASE.replace("row,where,value,unit,netlist", "row,where,value,unit", 1))
    status, _, error = run(capsys, "schematic", [path], pending_file(tmp_path))
    assert status == 1
    assert "first line" in error


def test_empty_values_file_fails(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("")
    status, _, error = run(capsys, "schematic", [path], pending_file(tmp_path))
    assert status == 1
    assert "first line" in error


def test_second_value_at_one_point_fails(tmp_path, capsys):
    path = values_file(tmp_path, extra="qrev,slow vdd=3.3,2.0,%,schematic\n")
    status, _, error = run(capsys, "schematic", [path], pending_file(tmp_path))
    assert status == 1
    assert "a second value of qrev at slow vdd=3.3" in error


def test_second_value_across_two_files_fails(tmp_path, capsys):
    first = values_file(tmp_path, name="first.csv")
    second = values_file(tmp_path, drop=["pce", "qrev", "drive", "one_conduction"], name="second.csv")
    status, _, error = run(capsys, "schematic", [first, second], pending_file(tmp_path))
    assert status == 1
    assert "a second value of startup" in error


def test_values_split_over_two_files(tmp_path, capsys):
    first = values_file(tmp_path, drop=["startup"], name="steady.csv")
    second = values_file(tmp_path, drop=["pce", "qrev", "drive", "one_conduction", "probe_only", "qrev_mismatch",
                                         "pce_low_input", "area"], name="startup.csv")
    status, output, _ = run(capsys, "schematic", [first, second], pending_file(tmp_path))
    assert status == 0
    assert states(output)["startup"] == "met"


def test_row_unknown_to_the_configuration_is_left_out(tmp_path, capsys):
    path = values_file(tmp_path, extra="probe_other,typ vdd=2.5,1000,mV,schematic\n")
    status, _, _ = run(capsys, "schematic", [path], pending_file(tmp_path))
    assert status == 0


@pytest.mark.parametrize("drop, missing", [
    (["startup"], 6),
    (["pce,slow vdd=3.3"], 1),
])
def test_row_without_values_fails(tmp_path, capsys, drop, missing):
    row = drop[0].split(",")[0]
    status, output, _ = run(capsys, "schematic", [values_file(tmp_path, drop=drop)], pending_file(tmp_path))
    assert status == 1
    assert states(output)[row] == "missing"
    assert f"fail: row {row} has no schematic value at {missing} of 6 points" in output


@pytest.mark.parametrize("drop", [["startup"], ["pce,slow vdd=3.3"]])
def test_row_without_values_on_the_pending_list(tmp_path, capsys, drop):
    row = drop[0].split(",")[0]
    pending = pending_file(tmp_path, f"ottsize:schematic:{row}   the deck is not built yet\n")
    status, output, _ = run(capsys, "schematic", [values_file(tmp_path, drop=drop)], pending)
    assert status == 0
    assert states(output)[row] == "pending"
    assert output.splitlines()[-1] == "MARGINS OPEN"


def test_missed_row_on_the_pending_list_keeps_its_figure(tmp_path, capsys):
    pending = pending_file(tmp_path, "ottsize:schematic:pce   the switch is being resized\n")
    status, output, _ = run(capsys, "schematic", [values_file(tmp_path, {"pce,typ vdd=3.0": 61.5})], pending)
    assert status == 0
    line = next(line for line in output.splitlines() if line.startswith("pce "))
    assert "typ vdd=3.0" in line and "61.5 %" in line and "-3.5 %" in line and line.endswith("pending")


@pytest.mark.parametrize("key", ["ottsize:schematic:qrev", "ottsize:schematic:qrev_mismatch",
                                 "ottsize:schematic:no_such_row"])
def test_stale_pending_key_fails(tmp_path, capsys, key):
    status, output, _ = run(capsys, "schematic", [values_file(tmp_path)], pending_file(tmp_path, f"{key}  old\n"))
    assert status == 1
    assert f"fail: pending key {key} is stale" in output


def test_pending_keys_of_other_sets_are_left_alone(tmp_path, capsys):
    pending = pending_file(tmp_path, "ottsize:layout:pce   another set\nottsize:miss:v1   a listed miss\n")
    status, _, _ = run(capsys, "schematic", [values_file(tmp_path)], pending)
    assert status == 0


def test_values_of_another_netlist_give_missing_points(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(BASE.replace(",schematic", ",layout"))
    status, output, _ = run(capsys, "schematic", [path], pending_file(tmp_path))
    assert status == 1
    assert set(states(output).values()) == {"missing"}


def test_layout_set_of_the_case(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(BASE.replace(",schematic", ",layout"))
    pending = pending_file(tmp_path, "ottsize:layout:model_pce   the model bench is not built yet\n")
    status, output, _ = run(capsys, "layout", [path], pending)
    assert status == 0
    assert states(output)["qrev_mismatch"] == "met"
    assert states(output)["model_pce"] == "pending"
    assert "typ vdd=2.5 sample 2" in next(line for line in output.splitlines() if line.startswith("qrev_mismatch"))


def test_schematic_set_of_the_committed_configuration():
    configuration = margins.read_configuration()
    names = [row.name for row in margins.members(configuration, "schematic")]
    assert names == ["pce", "vcr", "qrev", "startup", "ibias", "ripple", "pce_agree", "drive", "one_conduction"]
    assert all(len(row.points) == 18 for row in margins.members(configuration, "schematic"))


def test_layout_set_of_the_committed_configuration():
    configuration = margins.read_configuration()
    names = {row.name for row in margins.members(configuration, "layout")}
    stretch = {row.name for row in configuration.rows if row.stretch}
    assert stretch == {"pce_low_input", "area"}
    assert names == {row.name for row in configuration.rows} - stretch


def test_whole_run_of_626fa43_misses_ibias(capsys):
    found = margins.row_margins([LAYOUT_VALUES], "layout")
    assert found["ibias"].point == Point("fast_85", 3.3)
    assert found["ibias"].value == pytest.approx(38.6389)
    assert found["ibias"].margin == pytest.approx(-8.6389)
    assert len(found["ibias"].missed) == 12
    assert found["qrev_mismatch_high"].point.sample is not None

    status = margins.main(["layout", str(LAYOUT_VALUES)])
    output = capsys.readouterr().out
    assert status == 1
    assert states(output)["ibias"] == "missed"
    assert "fail: row ibias misses max 30 uA at 12 of 18 points, worst 38.6389 uA at fast_85 vdd=3.3" in output


def test_area_of_626fa43_at_its_bounding_box():
    rows = margins.read_configuration().rows
    found = margins.worst(rows, margins.read_values([LAYOUT_VALUES]), "layout")
    assert found["area"].point == Point(cell="rectifier")
    assert found["area"].value == pytest.approx(14998.9564)


def test_schematic_run_at_one_point():
    values = margins.read_values([SCHEMATIC_VALUES])
    assert {value.netlist for value in values} == {"schematic"}
    found = margins.row_margins([SCHEMATIC_VALUES], "schematic")
    assert found["vcr"].point == Point("typ_85", 3.0)
    assert found["vcr"].missed == (Point("typ_85", 3.0),)
    assert len(found["pce"].missing) == 17
    assert len(found["startup"].missing) == 18


def test_schematic_run_gives_nothing_to_the_layout_set():
    found = margins.row_margins([SCHEMATIC_VALUES], "layout")
    assert all(margin.point is None for margin in found.values())
