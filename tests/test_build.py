"""Build and layout path record tests"""

import pytest

from conftest import CASES, ROOT, copy_project, run_adtally
from adtally import paths


def broken_stack(folder):
    for package in ("pdkmaster", "c4m"):
        (folder / package).mkdir(parents=True)
        (folder / package / "__init__.py").write_text(
            "raise ImportError('stack made unimportable for this test')\n")


def test_build_stops_for_every_cell_on_a_broken_flexcell_path(tmp_path):
    print("building a copy whose PDKMaster stack cannot be imported")
    copy_project(tmp_path, CASES / "paths_flexcell.toml")
    broken_stack(tmp_path / "fake")
    result = run_adtally(tmp_path, "build", extra_path=tmp_path / "fake")
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    for cell in ("adtally_inv_1", "adtally_tap_1"):
        assert f"{cell} is recorded on the flexcell path, which cannot run here" in result.stderr
    assert "install:" in result.stderr
    gds = tmp_path / "build" / "gds"
    assert not gds.exists() or not list(gds.glob("*.gds"))
    assert not list((tmp_path / "build" / "lef").glob("adtally_*_1.lef"))


def test_build_draws_the_recorded_klayout_cells(tmp_path):
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    result = run_adtally(tmp_path, "build")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    for cell in paths.read(ROOT / "cells" / "paths.toml"):
        assert (tmp_path / "build" / "gds" / f"{cell}.gds").is_file()
        assert (tmp_path / "build" / "lef" / f"{cell}.lef").is_file()


def test_unknown_cell_name_fails_clearly(tmp_path):
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    result = run_adtally(tmp_path, "build", "adtally_nand9_1")
    assert result.returncode == 1
    assert "adtally_nand9_1 is not in cells/paths.toml" in result.stderr
    assert not (tmp_path / "build" / "gds").exists()


def test_template_options_are_checked_on_the_command_line(tmp_path):
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    result = run_adtally(tmp_path, "--pitch", "53.7", "build")
    assert result.returncode == 1
    assert "fewer than the 8" in result.stderr
    result = run_adtally(tmp_path, "--rows", "zero", "template")
    assert result.returncode == 1
    assert "rows per pixel must be a number" in result.stderr


def test_template_without_the_kit_fails_clearly(tmp_path):
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    result = run_adtally(tmp_path, "template", unset=["PDK_ROOT"])
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert "NWell tie" not in result.stdout


def test_record_without_a_reason_is_refused():
    with pytest.raises(paths.RecordError, match="without a reason"):
        paths.read(CASES / "paths_no_reason.toml")


def test_record_with_an_unknown_path_is_refused():
    with pytest.raises(paths.RecordError, match="must have path"):
        paths.read(CASES / "paths_unknown_path.toml")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(paths.RecordError, match="is missing"):
        paths.read(tmp_path / "paths.toml")


def test_garbled_record_is_refused(tmp_path):
    record = tmp_path / "paths.toml"
    record.write_text("[adtally_inv_1\npath = klayout\n")
    with pytest.raises(paths.RecordError):
        paths.read(record)


def test_record_round_trip_and_report(tmp_path):
    record = {"adtally_inv_1": {"path": "klayout", "reason": 'flexcell generate: "tight" | row'},
              "adtally_tap_1": {"path": "flexcell", "reason": ""}}
    paths.write(record, tmp_path / "paths.toml")
    assert paths.read(tmp_path / "paths.toml") == record
    report = paths.report(record)
    assert "| `adtally_inv_1` | klayout.db |" in report
    assert "\\| row" in report

