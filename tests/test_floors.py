import pytest

from stile_sizer import ROOT, benches, netlists, spice

SCALES = (1.0, 1e-3)


def bench_body(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    body = body.replace(".include hold_bias.inc", f'.include "{ROOT / "benches" / "hold_bias.inc"}"')
    return "\n".join([*(netlists.render("sky130", cell) for cell in netlists.CELLS), body])


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    found = {}
    for bench in ("hold", "hold_one", "leak"):
        for scale in SCALES:
            folder = tmp_path_factory.mktemp(bench) / "run"
            spice.run(bench_body(bench), "sky130", "tt", 27, folder, scale_floors=scale)
            found[bench, scale] = benches.FIGURES[bench](benches.read_traces(folder / benches.TRACES))
    return found


def test_hold_qb_moves_less_than_a_millivolt(figures):
    for bench, name in (("hold", "qb0_frac"), ("hold_one", "q1_frac")):
        nominal, lower = (figures[bench, scale][name] for scale in SCALES)
        assert abs(nominal - lower) * 1.2 < 1e-3, name


def test_leakage_moves_less_than_a_percent(figures):
    nominal, lower = (figures["leak", scale] for scale in SCALES)
    for name in ("nine_one_pa", "eight_one_pa", "nine_zero_pa", "eight_zero_pa"):
        assert lower[name] == pytest.approx(nominal[name], rel=0.01), name
