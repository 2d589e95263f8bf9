import pytest

from stile_sizer import ROOT, benches, kits, netlists, spice, tables

SKY130 = kits.kit("sky130")

# ngspice's transient stops with a time step too small below gmin 1e-19 and abstol 1e-20,
# so the hold benches are rerun with floors only 10 times lower than the project's.
LOWER = 0.1


def bench_body(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    body = body.replace(".include hold_bias.inc", f'.include "{ROOT / "benches" / "hold_bias.inc"}"')
    return "\n".join([*(netlists.render(SKY130, cell) for cell in netlists.CELLS), body])


def both_floors(bench, tmp_path):
    found = []
    for scale in (1.0, LOWER):
        folder = tmp_path / f"floors_{scale:g}"
        spice.run(bench_body(bench), SKY130, "tt", 27, folder, scale_floors=scale)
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


def longest_sizes(kit):
    found = {}
    for device in kit.devices:
        sizes = kit.table_sizes(device)
        narrowest = min(w for w, _ in sizes)
        found[device] = (narrowest, max(l for w, l in sizes if w == narrowest))
    return found


def off_currents(kit, corner, folder, scale):
    vdd = corner.vdd
    lines = []
    for number, (device, (w, l)) in enumerate(longest_sizes(kit).items()):
        sign = -1 if kit.is_p_channel(device) else 1
        lines += [f"vd{number} d{number} 0 {sign * vdd:g}",
                  kit.instance(f"m{number}", [f"d{number}", "0", "0", "0"], device, w, l)]
    names = [f"off{number}" for number in range(len(lines) // 2)]
    lines += [".control", "op", *(f"let {name} = abs(i(vd{number}))" for number, name in enumerate(names)),
              f"print {' '.join(names)}", ".endc", ""]
    found = spice.run("\n".join(lines), kit, corner.process, corner.temp, folder, scale_floors=scale,
                      wanted=names)
    return dict(zip(longest_sizes(kit), (found[name] for name in names)))


# The smallest current the solver uses is the off-state current of a device's longest bin at ss or sf.
@pytest.mark.parametrize("name, corner_name", [("sky130", "ss"), ("sky130", "sf"),
                                               ("ihp-sg13g2", "ss"), ("ihp-sg13g2", "sf")])
def test_the_smallest_off_current_moves_less_than_a_percent(tmp_path, name, corner_name):
    kit = kits.kit(name)
    corner = [item for item in tables.corners(kit) if item.name == corner_name][0]
    nominal = off_currents(kit, corner, tmp_path / "nominal", 1.0)
    lower = off_currents(kit, corner, tmp_path / "lower", 1e-3)
    for device, (w, l) in longest_sizes(kit).items():
        assert lower[device] == pytest.approx(nominal[device], rel=0.01), \
            (f"{name} {device} {w:g}/{l:g} um at {corner_name}: {nominal[device]:.5g} A at the floors of "
             f"{spice.options(kit)} and {lower[device]:.5g} A with both 1000 times lower")
