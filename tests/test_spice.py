from pathlib import Path

import numpy as np
import pytest

from stile_sizer import kits, spice

SKY130 = kits.kit("sky130")
CLEAN = (Path(__file__).parent / "cases" / "ngspice_clean.out").read_text()

LEAKAGE_BODY = """\
XM1 d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vd d 0 1.2
.control
op
let leakage = -i(Vd)
print leakage
.endc
"""


def test_clean_log_parses():
    found = spice.values(CLEAN, wanted=["leakage", "rise_time", "gate_peak", "drain_charge"])
    assert found == {"leakage": 3.032817e-14, "rise_time": 1.05e-09, "gate_peak": 1.8,
                     "drain_charge": -3.53144e-13}


@pytest.mark.parametrize("fault, message", [
    (("leakage = 3.032817e-14", "leakage = 3.03x817e-14"), "not a number"),
    (("gate_peak           =  1.800000e+00 at=  3.095000e-09", "gate_peak = 1.8 at= 3.1e-09 garbage"),
     "does not parse"),
    (("rise_time           =  1.050000e-09", "rise_time = failed"), "not a number"),
    (("leakage = 3.032817e-14", "leakage = nan"), "not a number"),
    (("No. of Data Rows : 520", "Error: no such vector v(x)"), "no such vector"),
    (("No. of Data Rows : 520", "doAnalyses: TRAN:  Timestep too small; time = 1e-09"), "Timestep too small"),
    (("No. of Data Rows : 520", " meas tran rise_time when v(g)=5 rise=1 failed!"), "failed!"),
    (("No. of Data Rows : 520", "tran simulation(s) aborted"), "aborted"),
])
def test_faulty_log_fails(fault, message):
    text = CLEAN.replace(*fault)
    assert text != CLEAN
    with pytest.raises(spice.SpiceError, match=message):
        spice.values(text)


def test_truncated_log_fails():
    with pytest.raises(spice.SpiceError, match="truncated"):
        spice.values(CLEAN[: CLEAN.index("run complete")])


def test_missing_wanted_value_fails():
    with pytest.raises(spice.SpiceError, match="hold_current"):
        spice.values(CLEAN, wanted=["leakage", "hold_current"])


def test_options_come_from_the_signoff_file():
    assert spice.options(SKY130) == "gmin=1e-18 abstol=1e-19"
    assert spice.options(SKY130, scale_floors=1e-3) == "gmin=1e-21 abstol=1e-22"


def test_missing_options_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "SETTINGS", tmp_path / "qsram.toml")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.options(SKY130)
    (tmp_path / "qsram.toml").write_text('[spice]\noptions = "gmin=1e-18"\n')
    with pytest.raises(spice.SpiceError, match="abstol"):
        spice.options(SKY130)


def test_body_without_control_block_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="control"):
        spice.run("Vd d 0 1.2\n", SKY130, "tt", 27, tmp_path / "run")


def test_mismatch_run_without_seed_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="seed"):
        spice.run(LEAKAGE_BODY, SKY130, "tt", 27, tmp_path / "run", mismatch=True)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(LEAKAGE_BODY, SKY130, "tt", 27, tmp_path / "run")


def test_leakage_of_a_minimum_nfet(tmp_path):
    nominal = spice.run(LEAKAGE_BODY, SKY130, "tt", 27, tmp_path / "nominal", wanted=["leakage"])["leakage"]
    lower = spice.run(LEAKAGE_BODY, SKY130, "tt", 27, tmp_path / "lower", scale_floors=1e-3,
                      wanted=["leakage"])["leakage"]
    assert 5e-15 < nominal < 100e-15
    assert abs(lower - nominal) < 0.01 * nominal, \
        f"leakage {nominal:.4g} A at the project floors and {lower:.4g} A with floors 1000 times lower"


def raw_file(path, names, values, points=None, flags="real"):
    header = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(values)}",
              "Variables:", *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Binary:", ""]
    path.write_bytes("\n".join(header).encode() + np.asarray(values, dtype="<f8").tobytes())
    return path


def test_raw_file_reads_back(tmp_path):
    names, values = spice.read_raw(raw_file(tmp_path / "a.raw", ["v(g)", "i(vd0)"], [[0.0, 1e-9], [0.1, 2e-9]]))
    assert names == ["v(g)", "i(vd0)"] and values[1, 1] == 2e-9


def test_truncated_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(g)", "i(vd0)"], [[0.0, 1e-9], [0.1, 2e-9]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(spice.SpiceError, match="bytes of values"):
        spice.read_raw(path)


def test_raw_file_with_a_garbled_header_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(g)"], [[0.0]])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 1", b"No. Points: x"))
    with pytest.raises(spice.SpiceError, match="no number"):
        spice.read_raw(path)


def test_complex_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="complex"):
        spice.read_raw(raw_file(tmp_path / "a.raw", ["v(g)"], [[0.0]], flags="complex"))


def test_text_file_is_not_a_raw_file(tmp_path):
    (tmp_path / "a.raw").write_text("v(g) 0\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.read_raw(tmp_path / "a.raw")
