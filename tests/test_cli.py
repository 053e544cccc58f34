import subprocess
from pathlib import Path
from types import SimpleNamespace

from test_flopbench import analytic_sweeps

from ocflop import char, cli
from ocflop.measure.flopbench import figures


def test_unknown_kit_exits_2_and_writes_nothing(tmp_path, capsys):
    lib = tmp_path / "out.lib"
    code = cli.main(["--build", str(tmp_path / "build"), "char", "--kit", "nokit", "--lib", str(lib)])
    assert code == 2
    assert "sky130" in capsys.readouterr().err
    assert not lib.exists()
    assert not (tmp_path / "build").exists()


def test_unknown_cell_exits_2(tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path / "build"), "char", "--kit", "ihp-sg13g2",
                     "--cells", "sg13g2_nokit_1"])
    assert code == 2
    assert "sg13g2_dfrbp_1" in capsys.readouterr().err


def test_cell_not_built_yet_exits_2(tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path / "build"), "char", "--kit", "ihp-sg13g2",
                     "--cells", "sg13g2_mux2_2"])
    assert code == 2
    assert "not characterised yet" in capsys.readouterr().err


def test_bench_prints_its_table_and_writes_where_told(tmp_path, capsys, monkeypatch):
    sweeps = analytic_sweeps()
    result = figures(sweeps)
    searched = {case: None for case in sweeps}

    def bench(*args, **kwargs):
        return dict(corner=SimpleNamespace(name="typ_1p20V_25C"), sweeps=sweeps, figures=result,
                    searched=searched, clock_slew=0.0186, data_slew=0.0186, load=0.001)

    monkeypatch.setattr(char, "run_bench", bench)
    code = cli.main(["--build", str(tmp_path / "build"), "bench", "--kit", "ihp-sg13g2",
                     "--reports", str(tmp_path / "demo")])
    assert code == 0
    out = capsys.readouterr().out
    row = f"| 1 | rises | DR-QR, DF-QR | {result['DR-QR']['tpcq']:.1f} | {result['DR-QR']['tccq']:.1f} |"
    assert row in out
    assert (tmp_path / "demo" / "ihp" / "flopbench.md").is_file()

    # the demo target names a folder under build/, never reports/
    plan = subprocess.run(["make", "-n", "demo"], capture_output=True, text=True,
                          cwd=Path(__file__).parents[1]).stdout
    command = [line for line in plan.splitlines() if " bench " in line]
    assert len(command) == 1 and "--reports build/" in command[0]
