import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_measure import write_table

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ["tt", "ff_3v6_125"]
FREQUENCY = np.logspace(1, 8, 71)
BASIC = ["noise_density.png", "gain_error.png", "linearity.png", "loop_gain.png", "closed_loop.png"]


# Synthetic run folder

def level_table(path, scale, name, response, level):
    count = scale.size
    write_table(path, ["frequency", name, "out_dc", "out_set"],
                [scale, response, np.full(count, level), np.full(count, level)])


def make_run(folder, model=False, gains=(), extracted=True):
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / ("gm_core.spice" if extracted else "gm_core.schematic.spice")).write_text("*\n")
    (folder / "report.json").write_text("{}\n")
    spec = folder / "spec"
    s = 2j * np.pi * FREQUENCY
    for corner in CORNERS:
        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        write_table(noise / "noise_density.dat", ["frequency", "en"],
                    [FREQUENCY, 20e-9 * np.sqrt(1 + 100 / FREQUENCY)])

        loop = spec / "loop" / corner
        loop.mkdir(parents=True)
        for name, level in (("out50m", 0.05), ("ref", 1.0)):
            level_table(loop / f"loop_{name}.dat", FREQUENCY, "T",
                        1e4 / (1 + s / 60) / (1 + s / 2e6), level)

        benches = [("ac", 50.0)] + [(f"ac_g{gain}", gain) for gain in gains]
        for bench, gain in benches:
            ac = spec / bench / corner
            ac.mkdir(parents=True)
            level_table(ac / "ac_ref.dat", FREQUENCY, "vout", gain / (1 + s / 1.5e6), 1.0)

        swing = spec / "swing" / corner
        swing.mkdir(parents=True)
        vin = np.linspace(-2e-3, 30e-3, 161)
        vout = np.maximum(50 * vin, 0) + 0.01
        write_table(swing / "swing.dat", ["v-sweep", "vin", "vout"], [vin, vin, vout])

        if model:
            model_folder = spec / "model" / corner
            model_folder.mkdir(parents=True)
            for gain in (50, *gains):
                name = "model_noise.dat" if gain == 50 else f"model_noise_g{gain}.dat"
                density = (20 + 100 / gain) * np.sqrt(1 + 100 / FREQUENCY)
                write_table(model_folder / name, ["frequency", "en_nv", "en_tr_nv"],
                            [FREQUENCY, 1.01 * density, density])
            temp = np.linspace(-40, 125, 12)
            write_table(model_folder / "model_budget.dat", list(datasheet.BUDGET_COLUMNS),
                        [temp, 0.3 + 0 * temp, 0.2 + 0 * temp, 0.1 + 0 * temp, 0.3 + 0 * temp,
                         100 + 0 * temp, 5 + 0 * temp])

    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        lines += [f"gain_error,{corner} sample {number},{0.1 * number},%,schematic" for number in (1, 2, 3)]
    lines.append("offset,tt sample 1,0.5,mV,schematic")
    # the lowest margin and bandwidth at ff, so the plots pick that corner
    lines += ["phase_margin,tt,70,deg,schematic", "phase_margin,ff_3v6_125,60,deg,schematic",
              "bandwidth,tt,250,kHz,schematic", "bandwidth,ff_3v6_125,240,kHz,schematic"]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def draw(folder, out, *options):
    return datasheet.main(["--run", str(folder), "--out", str(out), *options])


# Drawing

def test_draws_every_plot(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    assert draw(run, tmp_path / "doc") == 0
    written = sorted(path.name for path in (tmp_path / "doc").glob("*.png"))
    assert written == sorted(BASIC)
    output = capsys.readouterr().out
    assert "extracted core, from signoff run signoff/bitshuntamp.toml" in output
    assert "model: left out" in output


def test_names_both_drawn_blocks(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    (run / "netlists" / "summing_stage.spice").write_text("*\n")
    assert draw(run, tmp_path / "doc") == 0
    assert "extracted core and summing stage, from signoff run" in capsys.readouterr().out


def test_draws_the_model_when_present(tmp_path, capsys):
    run = make_run(tmp_path / "run", model=True, gains=(20, 100, 200))
    assert draw(run, tmp_path / "doc") == 0
    assert (tmp_path / "doc" / "error_budget.png").is_file()
    assert (tmp_path / "doc" / "noise_gains.png").is_file()
    assert "model: drawn, other gains: 20, 100, 200" in capsys.readouterr().out


def test_other_gains_follow_their_testbenches(tmp_path, capsys):
    run = make_run(tmp_path / "run", gains=(20, 200))
    assert draw(run, tmp_path / "doc") == 0
    assert "model: left out, other gains: 20, 200" in capsys.readouterr().out
    assert not (tmp_path / "doc" / "noise_gains.png").exists()
    assert draw(run, tmp_path / "doc", "--gains", "no") == 0
    assert "other gains: left out" in capsys.readouterr().out
    assert draw(run, tmp_path / "doc", "--gains", "yes") == 1
    assert "ac_g100" in capsys.readouterr().err


def test_model_noise_of_each_gain_is_required(tmp_path, capsys):
    run = make_run(tmp_path / "run", model=True, gains=(20, 100, 200))
    remove(run / "spec" / "model" / "tt" / "model_noise_g100.dat")
    assert draw(run, tmp_path / "doc") == 1
    assert "model_noise_g100.dat" in capsys.readouterr().err
    assert draw(run, tmp_path / "doc", "--gains", "no") == 0


def test_schematic_run_and_its_command(tmp_path, capsys):
    run = make_run(tmp_path / "run", extracted=False)
    (run / "report.json").unlink()
    assert draw(run, tmp_path / "doc") == 1
    assert "--command" in capsys.readouterr().err
    assert draw(run, tmp_path / "doc", "--command", "signoff sim x") == 0
    assert "schematic, from signoff sim x" in capsys.readouterr().out


def test_gain_error_samples(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"), None)
    samples = run.values("gain_error")
    assert list(samples) == CORNERS
    assert samples["ff_3v6_125"] == [(1, pytest.approx(0.1)), (2, pytest.approx(0.2)), (3, pytest.approx(0.3))]


# Failures

def remove(path):
    path.unlink()


@pytest.mark.parametrize("damage, options", [
    (lambda run: remove(run / "spec" / "noise" / "tt" / "noise_density.dat"), []),
    (lambda run: remove(run / "spec" / "swing" / "ff_3v6_125" / "swing.dat"), []),
    (lambda run: remove(run / "spec" / "loop" / "ff_3v6_125" / "loop_ref.dat")
     or remove(run / "spec" / "loop" / "ff_3v6_125" / "loop_out50m.dat"), []),
    (lambda run: remove(run / "spec" / "values.csv"), []),
    (lambda run: remove(run / "netlists" / "gm_core.spice"), []),
    (lambda run: None, ["--model", "yes"]),
    (lambda run: None, ["--gains", "yes"]),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value\noffset,tt sample 1,1\n"), []),
    (lambda run: (run / "spec" / "values.csv").write_text(
        "row,where,value\ngain_error,tt sample 1,abc\n"), []),
    (lambda run: (run / "spec" / "noise" / "tt" / "noise_density.dat").write_text(
        " frequency en\n 1.0 2.0e-9\n 10.0 abc\n"), []),
    (lambda run: (run / "spec" / "noise" / "tt" / "noise_density.dat").write_text(
        " frequency en_nv\n 1.0 2.0\n 10.0 2.0\n"), []),
    (lambda run: (run / "spec" / "ac" / "ff_3v6_125" / "ac_ref.dat").write_text(
        " frequency vout vout out_dc out_set\n 1.0 50.0 0.0 0.5 1.0\n 10.0 50.0 0.0 0.5 1.0\n"), []),
], ids=["noise", "swing", "loop", "values", "netlist", "model", "gains", "no_gain_rows", "text_value",
        "garbled", "wrong_column", "level"])
def test_missing_or_garbled_table_fails(tmp_path, capsys, damage, options):
    run = make_run(tmp_path / "run")
    damage(run)
    assert draw(run, tmp_path / "doc", *options) == 1
    assert capsys.readouterr().err.startswith("datasheet.py: ")


def test_missing_model_table_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", model=True)
    remove(run / "spec" / "model" / "ff_3v6_125" / "model_budget.dat")
    assert draw(run, tmp_path / "doc") == 1
    assert "model_budget.dat" in capsys.readouterr().err
    assert draw(run, tmp_path / "doc", "--model", "no") == 0


def test_missing_run_fails(tmp_path, capsys):
    assert draw(tmp_path / "absent", tmp_path / "doc") == 1
    assert "absent" in capsys.readouterr().err


# Corner choice and the row table

def test_worst_corner_both_orders(tmp_path):
    folder = make_run(tmp_path / "run")
    run = datasheet.Run(folder, None)
    assert run.worst_corner("phase_margin", lowest=True) == "ff_3v6_125"
    assert run.worst_corner("phase_margin", lowest=False) == "tt"
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("phase_margin,tt,70", "phase_margin,tt,50"))
    assert run.worst_corner("phase_margin", lowest=True) == "tt"
    with pytest.raises(datasheet.DatasheetError):
        run.worst_corner("absent", lowest=True)


CONFIG = """
[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 5.0
unit = "mV"
about = "input offset"

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
max = 15.0
unit = "%"
stretch = true
"""

TABLE = "# Datasheet\n\n{start}\nold\n{end}\n\nAfter the table.\n"


def report(folder, items, figures, notes=()):
    import json
    folder.joinpath("report.json").write_text(json.dumps({"checks": {"spec": {
        "items": [{"name": name, "status": status} for name, status in items.items()],
        "figures": {f"spec.{name}": {"value": value} for name, value in figures.items()},
        "notes": list(notes)}}}))


def test_table_of_rows(tmp_path):
    folder = make_run(tmp_path / "run")
    report(folder, {"offset": "pass"}, {"offset": 0.5},
           ["stretch row model_noise, missed on the schematic: 16 % (at most 15) at tt"])
    (tmp_path / "rows.toml").write_text(CONFIG)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(TABLE.format(start=datasheet.TABLE_START, end=datasheet.TABLE_END))
    assert draw(folder, tmp_path / "doc", "--table", str(sheet), "--config", str(tmp_path / "rows.toml")) == 0
    text = sheet.read_text()
    assert "old" not in text and text.endswith("After the table.\n")
    assert "| offset: input offset | at most 5 mV | 0.5 | tt sample 1 | extracted core | met |" in text
    assert "| model_noise:  | at most 15 % | not measured |  | model | missed, stretch |" in text


@pytest.mark.parametrize("damage", ["unjudged", "no_markers", "no_report"])
def test_table_failures(tmp_path, capsys, damage):
    folder = make_run(tmp_path / "run")
    report(folder, {"offset": "pass", "model_noise": "pass"}, {"offset": 0.5})
    (tmp_path / "rows.toml").write_text(CONFIG)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(TABLE.format(start=datasheet.TABLE_START, end=datasheet.TABLE_END))
    if damage == "unjudged":
        report(folder, {"offset": "pass"}, {"offset": 0.5})
    elif damage == "no_markers":
        sheet.write_text("# Datasheet\n")
    else:
        (folder / "report.json").write_text("{}")
    assert draw(folder, tmp_path / "doc", "--table", str(sheet), "--config", str(tmp_path / "rows.toml")) == 1
    assert capsys.readouterr().err.startswith("datasheet.py: ")


def test_model_table(tmp_path, capsys):
    folder = make_run(tmp_path / "run", model=True)
    report(folder, {"offset": "pass", "model_noise": "pass"}, {"offset": 0.5})
    (tmp_path / "rows.toml").write_text(CONFIG)
    for index, corner in enumerate(CORNERS):
        lines = [f"{name} = {index + 0.5}" for _, name in datasheet.MODEL_FIGURES]
        (folder / "spec" / "model" / corner / "command.log").write_text("running\n" + "\n".join(lines) + "\n")
    sheet = tmp_path / "sheet.md"
    markers = "\n".join([datasheet.TABLE_START, datasheet.TABLE_END, datasheet.MODEL_START, datasheet.MODEL_END])
    sheet.write_text(markers + "\n")
    options = ["--table", str(sheet), "--config", str(tmp_path / "rows.toml")]
    assert draw(folder, tmp_path / "doc", *options) == 0
    assert "| model against transistors at 10 kHz (%) | 0.5 | 1.5 |" in sheet.read_text()

    log = folder / "spec" / "model" / "ff_3v6_125" / "command.log"
    log.write_text(log.read_text().replace("noise_error_pct = 1.5", "noise_error_pct = abc"))
    assert draw(folder, tmp_path / "doc", *options) == 1
    log.write_text(log.read_text().replace("noise_error_pct = abc\n", ""))
    assert draw(folder, tmp_path / "doc", *options) == 1
    assert "noise_error_pct" in capsys.readouterr().err
