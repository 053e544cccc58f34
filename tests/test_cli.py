from ocflop import cli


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
