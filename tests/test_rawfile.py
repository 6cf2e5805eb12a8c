import numpy as np
import pytest

from krespike import spice
from krespike.rawfile import RawFileError, read_raw

DECK_BODY = """
VDD vdd 0 {vdd}
VIN in 0 dc 0.6 ac 1 sin(0.6 1m 1k)
XM1 out in 0 0 sg13_lv_nmos w=2u l=1u ng=1
XR1 vdd out 0 rhigh w=1u l=20u
C1 out 0 1p
.control
tran 10u 3m
write tran_binary.raw v(out) v(in)
ac dec 5 10 1meg
write ac_binary.raw v(out) v(in)
write both_binary.raw tran1.v(in) ac1.v(out)
noise v(out) VIN dec 5 10 10k 1
setplot noise1
write noise_binary.raw all
set filetype=ascii
write noise_ascii.raw all
setplot tran1
write tran_ascii.raw v(out) v(in)
setplot ac1
write ac_ascii.raw v(out) v(in)
write both_ascii.raw tran1.v(in) ac1.v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Raw files written by ngspice on the kit's devices (fails when ngspice is missing)."""
    folder = tmp_path_factory.mktemp("rawfile")
    corner = spice.corner("tt")
    deck = "raw file reader\n" + spice.header(corner["process"], corner["vdd"], corner["temp"], corner["passives"])
    spice.run(deck + DECK_BODY, folder, "raw")
    return folder


def only_plot(path):
    plots = read_raw(path)
    assert len(plots) == 1
    return plots[0]


# REAL FILES

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient_matches_its_source(made, form):
    plot = only_plot(made / f"tran_{form}.raw")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == ("real",)
    assert plot.variables == ["time", "v(out)", "v(in)"]
    time = plot.vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(3e-3)
    assert np.all(np.diff(time) > 0)
    expected = 0.6 + 1e-3 * np.sin(2 * np.pi * 1e3 * time)
    assert np.max(np.abs(plot.vectors["v(in)"] - expected)) < 1e-12


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_is_complex(made, form):
    plot = only_plot(made / f"ac_{form}.raw")
    assert plot.is_complex
    assert plot.vectors["v(in)"].dtype == complex
    assert np.all(plot.vectors["v(in)"] == 1)
    assert plot.scale.real[[0, -1]] == pytest.approx([10, 1e6])
    assert len(plot.scale) == 26
    assert abs(plot.vectors["v(out)"][0]) > 1


def test_binary_and_ascii_agree(made):
    for name in ("tran", "ac", "noise"):
        binary = only_plot(made / f"{name}_binary.raw")
        text = only_plot(made / f"{name}_ascii.raw")
        assert binary.variables == text.variables
        for key in binary.variables:
            scale = np.max(np.abs(binary.vectors[key])) or 1.0
            assert np.max(np.abs(binary.vectors[key] - text.vectors[key])) <= 1e-14 * scale


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_two_plots_in_one_file(made, form):
    plots = read_raw(made / f"both_{form}.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.is_complex for plot in plots] == [False, True]
    assert len(plots[0].scale) > 100 and len(plots[1].scale) == 26


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_noise_names_with_spaces_and_duplicates(made, form):
    plot = only_plot(made / f"noise_{form}.raw")
    assert "onoise_n.xr1.nr1_body thermal noise" in plot.vectors
    assert "onoise_n.xr1.nr1_end 1 parasitic shot noise" in plot.vectors
    flicker = "onoise_n.xm1.nsg13_lv_nmos_flicker"
    assert plot.names.count(flicker) == 2
    assert flicker in plot.vectors and flicker + "#2" in plot.vectors
    assert plot.variables.index(flicker + "#2") == plot.variables.index(flicker) + 1
    assert len(plot.all(flicker)) == 2
    assert len(plot.vectors) == len(plot.names)

    device = plot.vectors["onoise_n.xm1.nsg13_lv_nmos"] ** 2
    parts = sum(plot.vectors[key] ** 2 for key, name in zip(plot.variables, plot.names)
                if name.startswith("onoise_n.xm1.nsg13_lv_nmos_"))
    assert np.allclose(parts, device, rtol=1e-12)


# BAD FILES

def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw"):
        read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw.*empty"):
        read_raw(empty)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_truncated_file_raises(made, tmp_path, form):
    data = (made / f"tran_{form}.raw").read_bytes()
    cut = tmp_path / f"cut_{form}.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match=f"cut_{form}.raw"):
        read_raw(cut)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: ", b"No. Points: x", "whole number"),
    (b"Plotname: ", b"Plot name ", "unparsed header"),
    (b"Variables:\n\t0\ttime", b"Variables:\n\t5\ttime", "index 0"),
    (b"Values:", b"Data:", "Values"),
])
def test_garbled_header_raises(made, tmp_path, old, new, message):
    data = (made / "tran_ascii.raw").read_bytes()
    assert old in data
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=f"garbled.raw.*{message}"):
        read_raw(bad)


def test_unparsable_number_raises(made, tmp_path):
    lines = (made / "tran_ascii.raw").read_text().splitlines(keepends=True)
    index = lines.index("Values:\n") + 2
    lines[index] = "\t6.0e-01x\n"
    bad = tmp_path / "number.raw"
    bad.write_text("".join(lines))
    with pytest.raises(RawFileError, match="number.raw.*unparsable number"):
        read_raw(bad)


@pytest.mark.parametrize("form, change", [("ascii", -1), ("ascii", 1), ("binary", -1), ("binary", 1)])
def test_wrong_point_count_raises(made, tmp_path, form, change):
    path = made / f"tran_{form}.raw"
    points = len(only_plot(path).scale)
    data = path.read_bytes()
    old = f"No. Points: {points}\n".encode()
    bad = tmp_path / "count.raw"
    bad.write_bytes(data.replace(old, f"No. Points: {points + change}\n".encode(), 1))
    with pytest.raises(RawFileError, match="count.raw"):
        read_raw(bad)
