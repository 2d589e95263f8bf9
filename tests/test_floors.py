import pytest

from stile_sizer import ROOT, benches, netlists, spice

# ngspice's transient stops with a time step too small below gmin 1e-19 and abstol 1e-20,
# so the hold benches are rerun with floors only 10 times lower than the project's.
LOWER = 0.1


def bench_body(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    body = body.replace(".include hold_bias.inc", f'.include "{ROOT / "benches" / "hold_bias.inc"}"')
    return "\n".join([*(netlists.render("sky130", cell) for cell in netlists.CELLS), body])


def both_floors(bench, tmp_path):
    found = []
    for scale in (1.0, LOWER):
        folder = tmp_path / f"floors_{scale:g}"
        spice.run(bench_body(bench), "sky130", "tt", 27, folder, scale_floors=scale)
        found.append(benches.measure(bench, folder))
    return found


@pytest.mark.parametrize("bench, figure", [("hold", "qb0_frac"), ("hold_one", "q1_frac")])
def test_hold_level_moves_less_than_a_millivolt(tmp_path, bench, figure):
    nominal, lower = both_floors(bench, tmp_path)
    for name in (figure, f"{figure}_bitline_low"):
        shift_mv = abs(nominal[name] - lower[name]) * 1.2 * 1000
        assert shift_mv < 1, (f"{bench}.{name} is {nominal[name]:.6f} of VDD at the project floors and "
                              f"{lower[name]:.6f} with floors {1 / LOWER:g} times lower, {shift_mv:.3g} mV apart")


def test_leakage_moves_less_than_a_percent(tmp_path):
    nominal, lower = both_floors("leak", tmp_path)
    for name in ("nine_one_pa", "eight_one_pa", "nine_zero_pa", "eight_zero_pa"):
        assert lower[name] == pytest.approx(nominal[name], rel=0.01), \
            (f"leak.{name} is {nominal[name]:.5g} pA at the project floors and {lower[name]:.5g} pA with floors "
             f"{1 / LOWER:g} times lower")
