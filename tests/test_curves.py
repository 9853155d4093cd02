import pytest

from sukfe import curves


def write(path, text):
    path.write_text(text)
    return path


def test_pairs_read_in_order(tmp_path):
    x, y = curves.read_pairs(write(tmp_path / "a.dat", "1 -3\n10 2\n"))
    assert list(x) == [1, 10] and list(y) == [-3, 2]


@pytest.mark.parametrize("text", ["", "1 2\n", "1 x\n2 3\n", "1 nan\n2 3\n", "1\n2\n"])
def test_pairs_refuse_a_bad_file(tmp_path, text):
    with pytest.raises(SystemExit):
        curves.read_pairs(write(tmp_path / "a.dat", text))


def test_pairs_refuse_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        curves.read_pairs(tmp_path / "none.dat")


def test_curves_drawn_from_every_corner(tmp_path):
    runs = tmp_path / "spec"
    for bench, name, text in (("ac", "ac.dat", "1 40\n10 46\n100 45\n"),
                              ("noise", "noise.dat", "1 1e-6\n10 3e-7\n"),
                              ("wake", "wake.dat", "0 0\n0.01 0.002\n0.05 0.001\n")):
        for corner in curves.CORNERS:
            folder = runs / bench / corner
            folder.mkdir(parents=True)
            write(folder / name, text)
    curves.main([str(runs), str(tmp_path)])
    assert all((tmp_path / f"{name}.png").stat().st_size > 0 for name in ("gain", "noise", "wake"))


def test_curves_refuse_a_missing_corner(tmp_path):
    runs = tmp_path / "spec"
    (runs / "ac" / "tt").mkdir(parents=True)
    write(runs / "ac" / "tt" / "ac.dat", "1 40\n10 46\n")
    with pytest.raises(SystemExit):
        curves.main([str(runs), str(tmp_path)])
