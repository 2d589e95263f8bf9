import math
import shutil
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ROOT, benches, netlists, pelgrom, solve, spice, tables, verify
from .files import write_atomic

RUNS = ROOT / "build" / "runs" / "mismatch"
PENDING = ROOT / "signoff" / "pending"
CELL = "qsram9t"
SAMPLES = 40
DRAWS = 10000
DRAW_SEED = 5
RUN_SEED = 3
WINDOW = 0.040
SPAN = 0.080
STATES = ("0", "1")
HOLD_ROW = "hold0_qb_mismatch"


class MismatchError(RuntimeError):
    pass


class Prediction(NamedTuple):
    state: str
    levels: np.ndarray
    set_aside: int
    median_worst: float

    @property
    def node(self):
        return solve.HIGH_NODE[self.state]

    def chance_outside(self, window=WINDOW, count=SAMPLES):
        """The chance that the worst of count samples of this distribution lies more than window from the
        median worst, with the draws set aside counted at the low end."""
        return chance_outside(self.levels, self.set_aside, self.median_worst, window, count)


class Sample(NamedTuple):
    number: int
    state: str
    level: float
    undecided: str
    shifts: dict
    solved: float


def share(count=SAMPLES):
    """The quantile of one sample that is the median of the lowest of count samples."""
    return 1 - 0.5 ** (1 / count)


def worst(values):
    """The lowest of a set of held levels."""
    return min(values)


def median_worst(levels, set_aside=0, count=SAMPLES):
    """The median worst of count samples from the solved levels, with the draws set aside at the low end."""
    ordered = np.concatenate([np.full(set_aside, -np.inf), np.sort(levels)])
    if not ordered.size:
        raise MismatchError("no draw was solved")
    found = float(np.quantile(ordered, share(count), method="inverted_cdf"))
    if not math.isfinite(found):
        raise MismatchError(f"{set_aside} of {ordered.size} draws were set aside, more than the quantile allows")
    return found


def chance_outside(levels, set_aside, centre, window=WINDOW, count=SAMPLES):
    total = len(levels) + set_aside
    below = (np.count_nonzero(levels < centre - window) + set_aside) / total
    at_or_below = (np.count_nonzero(levels <= centre + window) + set_aside) / total
    lowest_below = 1 - (1 - below) ** count
    lowest_above = (1 - at_or_below) ** count
    return lowest_below + lowest_above


def sigmas(kit, sizes_file, coefficients):
    """{instance: sigma(VT) in V} of the cell's devices."""
    instances, _ = solve.cell_devices(kit, CELL, sizes_file)
    return {name: pelgrom.sigma(coefficients, device, w, l)
            for name, (*_, device, w, l) in sorted(instances.items())}


def draw(found_sigmas, count=DRAWS, seed=DRAW_SEED):
    """{instance: VT shifts in V}, count draws with a fixed seed, in the device's own sense."""
    generator = np.random.default_rng(seed)
    unit = generator.standard_normal((count, len(found_sigmas)))
    return {name: value * unit[:, index] for index, (name, value) in enumerate(found_sigmas.items())}


def solve_levels(kit, sizes_file, shifts, state, folder=tables.TABLES, at=None):
    """The held level of the high node of state for each row of shifts.

    Each draw starts Newton from the nominal held root, which a shift of some tens of millivolts moves little.
    A draw that does not converge there, or reaches an unstable root, is solved from the written start as the
    hold solve solves a written row."""
    count = len(next(iter(shifts.values())))
    rows = [(state, "high", "written")] * count
    at = at or pelgrom.corner(kit)
    circuit = solve.build(kit, CELL, at, sizes_file, folder, shifts, rows)
    nominal = solve.build(kit, CELL, at, sizes_file, folder, None, rows[:1])
    index = np.arange(count)
    try:
        start, held = solve.starts(nominal, at.vdd, rows[:1])
        root = solve.released(nominal, start, index[:1], held, [state])
        roots, converged = solve.newton(circuit, np.repeat(root, count, axis=0), index,
                                        np.zeros((count, root.shape[1]), dtype=bool),
                                        iterations=solve.ROOT_ITERATIONS)
        again = np.flatnonzero(~converged | (solve.unstable(circuit, roots, index) > solve.UNSTABLE_SIEMENS))
        if again.size:
            start, held = solve.starts(circuit, at.vdd, [rows[row] for row in again])
            roots[again] = solve.released(circuit, start, again, held, [state] * len(again))
    except solve.RowError as error:
        raise MismatchError(f"{CELL} at {at.name}, hold '{state}', draw {error.row}: {error.text}") from None
    return roots[:, circuit.unknown.index(solve.HIGH_NODE[state])]


def predict(kit, sizes_file=None, folder=tables.TABLES, count=DRAWS, seed=DRAW_SEED, corners=None):
    """[(corner, Prediction)] for each corner, by default the Pelgrom corner, and state, all from the same count
    draws. A draw that shifts a VT past the tables' gate room is set aside, since the tables cannot hold that
    device at a rail."""
    found_sigmas = sigmas(kit, sizes_file, pelgrom.load(kit, folder))
    shifts = draw(found_sigmas, count, seed)
    inside = np.all([np.abs(value) < tables.GATE_ROOM for value in shifts.values()], axis=0)
    kept = {name: value[inside] for name, value in shifts.items()}
    set_aside = int(count - inside.sum())
    found = []
    for at in corners or [pelgrom.corner(kit)]:
        for state in STATES:
            levels = solve_levels(kit, sizes_file, kept, state, folder, at)
            found.append((at, Prediction(state, levels, set_aside, median_worst(levels, set_aside))))
    return found, found_sigmas


def adverse_levels(kit, sizes_file, corners, found_sigmas, sigmas, folder=tables.TABLES):
    """{(state, corner name): (nominal level, adverse level)} of the high node of each state.

    Each device's VT is first shifted alone by sigmas of its own sigma, up and down. The level's change between
    the two gives the direction in which the level falls fastest, measured across the span that matters rather
    than at the nominal point, where an off-current's exponential barely moves a level held near the rail. The
    joint adverse point lies sigmas joint sigmas from the nominal along that direction, and the adverse level
    is the lowest of the level there and at the single shifts, which lie on the same sphere. A row that no solve
    settles counts as a level of 0 V, as a lost state does."""
    beyond = [name for name, value in found_sigmas.items() if sigmas * value >= tables.GATE_ROOM]
    if beyond:
        raise MismatchError(f"{sigmas:g} sigma of {', '.join(beyond)} reaches the tables' gate room of "
                            f"{tables.GATE_ROOM:g} V")
    names = list(found_sigmas)
    width = 2 * len(names) + 1
    cases = [(state, corner) for state in STATES for corner in corners]
    steps = np.zeros((len(cases), width, len(names)))
    for column in range(len(names)):
        steps[:, 1 + 2 * column, column] = sigmas
        steps[:, 2 + 2 * column, column] = -sigmas
    steps = steps.reshape(-1, len(names))
    shifts = {name: steps[:, column] * found_sigmas[name] for column, name in enumerate(names)}
    places = [corner for _, corner in cases for _ in range(width)]
    rows = [(state, "high", "written") for state, _ in cases for _ in range(width)]
    stepped = held_levels(kit, sizes_file, places, rows, shifts, folder).reshape(len(cases), width)

    slopes = (stepped[:, 1::2] - stepped[:, 2::2]) / 2
    length = np.linalg.norm(slopes, axis=1, keepdims=True)
    direction = np.divide(slopes, length, out=np.zeros_like(slopes), where=length > 0)
    adverse = {name: -sigmas * found_sigmas[name] * direction[:, column] for column, name in enumerate(names)}
    joint = held_levels(kit, sizes_file, [corner for _, corner in cases],
                        [(state, "high", "written") for state, _ in cases], adverse, folder)
    worst = np.minimum(joint, stepped[:, 1:].min(axis=1))
    return {(state, corner.name): (float(stepped[case, 0]), float(worst[case]))
            for case, (state, corner) in enumerate(cases)}


def held_levels(kit, sizes_file, places, rows, shifts, folder=tables.TABLES):
    """The high node of each written row released into its hold, 0 V where no solve settles it."""
    circuit = solve.build(kit, CELL, places, sizes_file, folder, shifts, rows)
    roots, _ = solve.hold_roots(circuit, rows, solve.supplies(places, len(rows)))
    high = [circuit.unknown.index(solve.HIGH_NODE[state]) for state, _, _ in rows]
    return np.nan_to_num(roots[np.arange(len(rows)), high], nan=0.0)


def instance_name(number, state):
    return f"xs{number}_{state}"


def deck_body(vdd, netlist_file, instances, chosen, samples=SAMPLES):
    """Samples of the cell for each state, written and held as the hold bench does, rerun with the high node
    started at 0.65 VDD, and every device's delvto printed."""
    lines = [f".param vdd={vdd:g}", f'.include "{verify.BIASES_FILE}"', f'.include "{netlist_file}"', "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", ""]
    starts, saved, printed = [], ["v(vdd)"], []
    for number in range(samples):
        for state in STATES:
            name = instance_name(number, state)
            short = name[1:]
            lines += [*verify.bitline_sources(state, "high", "written", short),
                      f"{name} vdd vss wwl wwlb rwl wbl_{short} wblb_{short} vdd {CELL}"]
            high = solve.HIGH_NODE[state]
            starts.append(f"v({name}.{high})={{{benches.START_FRACTION}*vdd*(1-written)}}")
            saved += [f"v({name}.{node})" for node in ("q", "qb", "vv")]
            printed += [f"print {delvto_name(chosen, name, device, kind)}" for device, kind in instances]
    lines += [f".ic {item}" for item in starts]
    return "\n".join(lines + ["", *verify.two_runs(saved, printed)]) + "\n"


def nominal_body(vdd, netlist_file, instances, chosen):
    lines = [f".param vdd={vdd:g}", f'.include "{netlist_file}"', "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vwwlb wwlb 0 {vdd}", "vzero zero 0 0",
             f"xnominal vdd vss zero wwlb zero vdd vdd vdd {CELL}", ".control", "op",
             *(f"print {delvto_name(chosen, 'xnominal', device, kind)}" for device, kind in instances), ".endc"]
    return "\n".join(lines) + "\n"


def delvto_name(chosen, instance, device, kind):
    return f"@{chosen.vt_path(f'{instance}.x{device.lower()}', kind)}[delvto]"


def simulate(kit, sizes_file=None, runs=RUNS / CELL, samples=SAMPLES, seed=RUN_SEED, folder=tables.TABLES):
    """[Sample] of a transistor-level Monte Carlo at the tt corner, each with its devices' VT shifts."""
    at = pelgrom.corner(kit)
    runs = Path(runs)
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    netlist_file = runs / f"{CELL}.spice"
    text = netlists.render(kit, CELL, sizes_file)
    write_atomic(netlist_file, text)
    instances = [(name, kit.device_of(model))
                 for name, (*_, model, _, _) in sorted(netlists.devices(text).items())]

    nominal = spice.run(nominal_body(at.vdd, netlist_file, instances, kit), kit, at.process, at.temp,
                        runs / "nominal", wanted=[delvto_name(kit, "xnominal", name, kind)
                                                  for name, kind in instances])
    wanted = [delvto_name(kit, instance_name(number, state), name, kind)
              for number in range(samples) for state in STATES for name, kind in instances]
    printed = spice.run(deck_body(at.vdd, netlist_file, instances, kit, samples), kit, at.process, at.temp,
                        runs / "ngspice", mismatch=True, seed=seed, wanted=wanted)
    written, started = verify.read_runs(runs / "ngspice")
    found = read_samples(kit, instances, nominal, printed, written, started, samples)
    return repeat(kit, sizes_file, found, folder)


def own_shift(chosen, kind, change):
    """The VT shift in the device's own sense from a change of delvto. delvto adds to the model's signed vth0,
    so a positive one weakens an n-channel device and strengthens a p-channel one."""
    return -change if chosen.is_p_channel(kind) else change


def read_samples(chosen, instances, nominal, printed, written, started, samples=SAMPLES):
    """[Sample] from the printed delvto values of the nominal and the Monte Carlo runs and the traces of its
    two transients. A missing value or trace fails."""
    found = []
    for number in range(samples):
        for state in STATES:
            name = instance_name(number, state)
            shifts = {}
            for device, kind in instances:
                try:
                    change = (printed[delvto_name(chosen, name, device, kind).lower()]
                              - nominal[delvto_name(chosen, "xnominal", device, kind).lower()])
                except KeyError as error:
                    raise MismatchError(f"ngspice printed no {error.args[0]}") from None
                shifts[device] = own_shift(chosen, kind, change)
            probes = [f"v({name}.{node})" for node in ("q", "qb", "vv")]
            high = f"v({name}.{solve.HIGH_NODE[state]})"
            try:
                level = benches.final(written, high)
            except benches.BenchError as error:
                raise MismatchError(f"the Monte Carlo traces: {error}") from None
            found.append(Sample(number, state, level, verify.undecided(written, started, probes, high), shifts,
                                math.nan))
    return found


def repeat(kit, sizes_file, found, folder=tables.TABLES):
    """The samples with the solver's level from each sample's own VT shifts."""
    solved = {}
    for state in STATES:
        chosen = [sample for sample in found if sample.state == state]
        shifts = {name: np.array([sample.shifts[name] for sample in chosen]) for name in chosen[0].shifts}
        solved |= {(sample.number, state): float(level)
                   for sample, level in zip(chosen, solve_levels(kit, sizes_file, shifts, state, folder))}
    return [sample._replace(solved=solved[(sample.number, sample.state)]) for sample in found]


class Judged(NamedTuple):
    state: str
    simulated_worst: float
    solved_worst: float
    predicted: float
    span: float
    model_error: float
    chance: float
    miss: str


def judge(prediction, found, window=WINDOW, span=SPAN):
    """The transistor worst of one state against the predicted median worst. A state whose samples span no
    more than span, or that holds an undecided sample, is undecided and fails."""
    chosen = [sample for sample in found if sample.state == prediction.state]
    levels = [sample.level for sample in chosen]
    solved = [sample.solved for sample in chosen]
    simulated_worst = worst(levels)
    spread = max(levels) - min(levels)
    model_error = max(abs(sample.level - sample.solved) for sample in chosen)
    undecided = [sample for sample in chosen if sample.undecided]
    if undecided:
        miss = f"sample {undecided[0].number} is undecided: {undecided[0].undecided}"
    elif spread <= span:
        miss = (f"undecided: the {len(chosen)} samples span {spread * 1e3:.3g} mV, not more than "
                f"{span * 1e3:.3g} mV")
    elif abs(simulated_worst - prediction.median_worst) > window:
        gap = abs(simulated_worst - prediction.median_worst)
        miss = (f"the transistor worst {simulated_worst:.4f} V lies {gap * 1e3:.3g} mV from the predicted "
                f"{prediction.median_worst:.4f} V, more than {window * 1e3:.3g} mV")
    else:
        miss = ""
    return Judged(prediction.state, simulated_worst, worst(solved), prediction.median_worst, spread, model_error,
                  prediction.chance_outside(window), miss)


def pending_key(name):
    return f"sizer:mismatch:{name}"


def verdict(judged, name, pending_file=PENDING):
    """(passed, text) of the acceptance, judged on hold '0'. A miss passes only while signoff/pending lists it."""
    row = next(item for item in judged if item.state == "0")
    if not row.miss:
        return True, f"mismatch acceptance of {name}: the transistor worst QB lies within {WINDOW * 1e3:g} mV"
    if pending_key(name) in verify.listed(pending_file):
        return True, f"mismatch acceptance of {name}: missed and listed in signoff/pending as {pending_key(name)}"
    return False, f"mismatch acceptance of {name} fails: {row.miss}"


def hold_fraction(kit):
    """The least held level of every mismatch sample, as a fraction of VDD, from the kit's locked limits."""
    path = tables.LIMITS.get(kit.name)
    try:
        rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == HOLD_ROW]
        value = float(rows[0]["min"]) if len(rows) == 1 else math.nan
    except (AttributeError, FileNotFoundError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        value = math.nan
    if not 0 < value < 1:
        raise MismatchError(f"{path}: no single row {HOLD_ROW} with a fraction of VDD as its min")
    return value


def chance_under(prediction, level, count=SAMPLES):
    """The chance that the worst of count samples lies under level, with the draws set aside counted there."""
    total = len(prediction.levels) + prediction.set_aside
    under = (np.count_nonzero(prediction.levels < level) + prediction.set_aside) / total
    return 1 - (1 - under) ** count


class Held(NamedTuple):
    corner: str
    state: str
    median_worst: float
    chance: float
    passed: bool


def held(predictions, fraction):
    """A Held for each (corner, Prediction) of predictions: the predicted median worst of 40 against fraction
    of the corner's VDD."""
    found = []
    for at, item in predictions:
        level = item.median_worst / at.vdd
        found.append(Held(at.name, item.state, level, chance_under(item, fraction * at.vdd), level >= fraction))
    return found


def prediction_report(name, predictions, found_sigmas, count):
    lines = [f"mismatch {name}: VT shifts drawn for the nine devices, {count} draws with seed {DRAW_SEED}, "
             f"median worst of {SAMPLES} as the {share() * 100:.2f}% quantile",
             "",
             "| device | sigma(VT), mV |", "|---|---|",
             *(f"| {device} | {value * 1e3:.2f} |" for device, value in found_sigmas.items()),
             "",
             "| corner | state | node | mean, V | sigma, mV | median worst of 40, V | draws set aside |",
             "|---|---|---|---|---|---|---|"]
    for at, item in predictions:
        lines.append(f"| {at.name} | {item.state} | {item.node.upper()} | {np.mean(item.levels):.4f} | "
                     f"{np.std(item.levels) * 1e3:.2f} | {item.median_worst:.4f} | {item.set_aside} |")
    return lines


def held_report(name, found, fraction):
    lines = ["", f"mismatch {name}: the predicted median worst of {SAMPLES} against {fraction:g} of VDD", "",
             "| corner | state | median worst of 40, of VDD | chance that the worst of 40 lies under the limit | "
             "result |", "|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.corner} | {item.state} | {item.median_worst:.4f} | {item.chance:.3g} | "
                     f"{'held' if item.passed else 'lost'} |")
    return lines


def samples_report(name, found, devices):
    lines = [f"mismatch {name}: transistor Monte Carlo at tt with seed {RUN_SEED}, each sample's VT shifts in mV "
             "and the solver's level from them", "",
             "| sample | state | ngspice, V | solver, V | difference, mV | " + " | ".join(devices) + " | note |",
             "|---|---|---|---|---|" + "---|" * len(devices) + "---|"]
    for sample in found:
        shifts = " | ".join(f"{sample.shifts[device] * 1e3:.1f}" for device in devices)
        lines.append(f"| {sample.number} | {sample.state} | {sample.level:.4f} | {sample.solved:.4f} | "
                     f"{(sample.solved - sample.level) * 1e3:.2f} | {shifts} | {sample.undecided or ''} |")
    return lines


def judged_report(judged):
    lines = ["", "| state | transistor worst, V | solver worst on the same shifts, V | predicted median worst, V | "
                 "span, mV | largest paired difference, mV | chance of a sampling failure | result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in judged:
        lines.append(f"| {row.state} | {row.simulated_worst:.4f} | {row.solved_worst:.4f} | {row.predicted:.4f} | "
                     f"{row.span * 1e3:.1f} | {row.model_error * 1e3:.2f} | {row.chance:.3g} | "
                     f"{row.miss or 'within ' + format(WINDOW * 1e3, 'g') + ' mV'} |")
    return lines


def run(kit, sizes_file=None, folder=tables.TABLES, acceptance=False, name=None, echo=print, corners=None):
    """Predict the worst of 40 at each corner, by default every corner of the tables, and fail where a state's
    median worst lies under the limit. The transistor Monte Carlo runs at the Pelgrom corner, and with
    acceptance the prediction there is held to it."""
    name = name or (Path(sizes_file).name.removesuffix(".sizes.json") if sizes_file else CELL)
    fraction = hold_fraction(kit)
    known = {corner.name: corner for corner in tables.corners(kit)}
    unknown = [corner for corner in corners or () if corner not in known]
    if unknown:
        raise MismatchError(f"no corner {', '.join(unknown)}; the tables have {', '.join(known)}")
    chosen = [known[corner] for corner in corners] if corners else list(known.values())
    home = pelgrom.corner(kit)

    predictions, found_sigmas = predict(kit, sizes_file, folder, corners=chosen)
    for line in prediction_report(name, predictions, found_sigmas, DRAWS):
        echo(line)
    holds = held(predictions, fraction)
    for line in held_report(name, holds, fraction):
        echo(line)
    passed = all(item.passed for item in holds)

    at_home = [item for at, item in predictions if at.name == home.name]
    if at_home:
        found = simulate(kit, sizes_file, RUNS / name, folder=folder)
        echo("")
        for line in samples_report(name, found, list(found_sigmas)):
            echo(line)
        judged = [judge(prediction, found) for prediction in at_home]
        for line in judged_report(judged):
            echo(line)
        if acceptance:
            accepted, text = verdict(judged, name)
            echo(text)
            passed = passed and accepted
    elif acceptance:
        raise MismatchError(f"the acceptance runs at {home.name}, which is not among the corners chosen")
    lost = [f"hold '{item.state}' at {item.corner} ({item.median_worst:.4f})" for item in holds if not item.passed]
    if lost:
        echo(f"mismatch {name} fails: the predicted median worst of {SAMPLES} lies under {fraction:g} of VDD for "
             + ", ".join(lost))
    return passed
