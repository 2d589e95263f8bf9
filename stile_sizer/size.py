import json
import math
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ROOT, cycle, kits, mismatch, sizes, solve, tables
from .files import write_atomic

CELL = "qsram9t"
REFERENCE = "sram8t"
RUNS = ROOT / "build" / "runs" / "size"
SETTINGS = {"seed": int, "trials": int, "startup_trials": int}
LIMITS = {"hold_fraction": float, "hold_margin": float, "leakage_ratio": float, "leakage_margin": float,
          "write_margin_fraction": float, "write_margin_margin": float, "read_current_ratio": float,
          "read_current_margin": float, "written_level_fraction": float, "written_level_margin": float,
          "area_ratio": float, "mismatch_sigmas": float}
CONSTRAINTS = ("hold0", "hold1", "hold0_mismatch", "hold1_mismatch", "leakage", "area", "write_margin",
               "read_current", "written_level")
HOLD_CONSTRAINTS = ("hold0", "hold1", "hold0_mismatch", "hold1_mismatch")
CYCLE_CONSTRAINTS = ("write_margin", "read_current", "written_level")

# A trial whose objective corner loses a state is scored far above any ratio, since optuna needs a number.
LOST_OBJECTIVE = 1e3
PROGRESS = 10


class SizeError(RuntimeError):
    pass


class Setting(NamedTuple):
    seed: int
    trials: int
    startup_trials: int
    largest: dict
    objective_corners: tuple
    held_corners: tuple
    limits: dict
    path: Path


class Verdict(NamedTuple):
    """A constraint's value (at or below zero where it is met) and the case that sets it. One that was not
    evaluated, since an earlier constraint already failed, is not measured."""
    value: float
    where: str
    measured: bool = True


def settings_file(kit):
    return ROOT / "cells" / kit.name / f"{CELL}.sizing.toml"


def load_setting(kit, path=None):
    path = Path(path or settings_file(kit))
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no sizing settings for {kit.name}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not readable: {error}") from None
    expected = set(SETTINGS) | {"choices", "objective", "limits"}
    if set(data) != expected:
        raise SizeError(f"{path}: needs exactly {', '.join(sorted(expected))}")
    values = {name: number(path, name, data[name], kind) for name, kind in SETTINGS.items()}
    if values["trials"] < 1 or values["startup_trials"] < 1:
        raise SizeError(f"{path}: trials and startup_trials must be at least 1")
    largest = {}
    for name, size in (data["choices"].items() if isinstance(data["choices"], dict) else []):
        if not isinstance(size, dict) or set(size) != {"w", "l"}:
            raise SizeError(f"{path}: choices.{name} needs w and l, the largest of each in um")
        largest[name] = tuple(number(path, f"choices.{name}.{key}", size[key], float) for key in ("w", "l"))
    objective = data["objective"]
    known = {corner.name for corner in tables.corners(kit)}
    if (not isinstance(objective, dict) or set(objective) != {"corners", "held_corners"} or not objective["corners"]
            or not set(objective["corners"]) | set(objective["held_corners"]) <= known):
        raise SizeError(f"{path}: objective.corners and objective.held_corners must list corners of "
                        f"{', '.join(sorted(known))}")
    limits = data["limits"]
    if not isinstance(limits, dict) or set(limits) != set(LIMITS):
        raise SizeError(f"{path}: limits needs exactly {', '.join(LIMITS)}")
    limits = {name: number(path, f"limits.{name}", limits[name], kind) for name, kind in LIMITS.items()}
    return Setting(**values, largest=largest, objective_corners=tuple(objective["corners"]),
                   held_corners=tuple(objective["held_corners"]), limits=limits, path=path)


def number(path, name, value, kind):
    if not cycle.finite(value) or value < 0:
        raise SizeError(f"{path}: {name} = {value!r} is not a number at or above zero")
    if kind is int and value != int(value):
        raise SizeError(f"{path}: {name} = {value!r} is not a whole number")
    return kind(value)


def allowed(kit, setting):
    """{instance: (device, [(W, L)])}: the kit's table sizes of each instance's device up to its largest W and L."""
    instances, _ = solve.cell_devices(kit, CELL)
    if set(setting.largest) != set(instances):
        raise SizeError(f"{setting.path}: choices must name exactly {', '.join(sorted(instances))}")
    found = {}
    for name, (*_, device, _, _) in sorted(instances.items()):
        widest, longest = setting.largest[name]
        found[name] = device, [size for size in kit.table_sizes(device)
                               if size[0] <= widest + kits.TOLERANCE and size[1] <= longest + kits.TOLERANCE]
    return found


def choices(kit, setting, folder=tables.TABLES):
    """{instance: [(W, L) the sizer may give it]}: the tabled bins of its device up to its largest W and L."""
    place = tables.corners(kit)[0]
    found = {}
    for name, (device, sizes_allowed) in allowed(kit, setting).items():
        tabled = {(float(w), float(l)) for w, l in tables.find(kit, device, place.name, Path(folder)).sizes}
        kept = [size for size in sizes_allowed if size in tabled]
        if not kept:
            widest, longest = setting.largest[name]
            raise SizeError(f"{name} ({device}) has no tabled bin within W {widest:g} and L {longest:g} um")
        found[name] = sorted(kept)
    return found


def label(size):
    return f"{size[0]:g}/{size[1]:g}"


def devices_of(picked):
    return {name: {"w": w, "l": l} for name, (w, l) in picked.items()}


def hold_verdicts(found, limits, corner_vdd):
    """{hold0, hold1: Verdict} from the solved holds of every corner: the lowest high node against the limit,
    where a state that is lost or could not be solved counts as a high node at 0 V."""
    worst = {}
    for state in solve.STATES:
        cases = [item for item in found if item[0] == state]
        if not cases:
            raise SizeError(f"no hold '{state}' was solved")
        values = []
        for _, corner, bias, level, text in cases:
            vdd = corner_vdd[corner]
            need = limits["hold_fraction"] * vdd + limits["hold_margin"]
            values.append((need - level, f"{corner}, bitlines {bias}, {text}"))
        value, where = max(values, key=lambda item: item[0])
        worst[f"hold{state}"] = Verdict(value, where)
    return worst


def mismatch_verdicts(found, limits, corner_vdd):
    """{hold0_mismatch, hold1_mismatch: Verdict} from the levels at the adverse points, {(state, corner):
    (nominal level, adverse level)}, judged as the holds are."""
    levels = [(state, corner, "high", level, f"high node {level:.4g} V at {limits['mismatch_sigmas']:g} sigma")
              for (state, corner), (_, level) in found.items()]
    return {f"{name}_mismatch": verdict for name, verdict in hold_verdicts(levels, limits, corner_vdd).items()}


def high_levels(holds):
    """(state, corner, bias, high node in V, text) of each Hold, 0 V where the state is lost."""
    found = []
    for hold in holds:
        high = hold.levels[solve.HIGH_NODE[hold.state]]
        level = 0.0 if hold.lost else high
        text = f"high node {high:.4g} V" + (", state lost" if hold.lost else "")
        found.append((hold.state, hold.corner, hold.bias, level, text))
    return found


def objective_value(found, reference, corners):
    """(largest hold-'1' leakage ratio of the cell over the reference at the corners, the corner it is at).
    A lost state gives infinity."""
    ratios = []
    for corner in corners:
        leak = [hold for hold in found if hold.corner == corner and hold.state == "1" and hold.bias == "high"]
        if len(leak) != 1 or corner not in reference:
            raise SizeError(f"no hold-'1' leakage with bitlines high at {corner}")
        ratio = math.inf if leak[0].lost else leak[0].leakage / reference[corner]
        ratios.append((ratio, corner))
    return max(ratios, key=lambda item: item[0])


def cycle_verdicts(figures, limits, vdd, reference_current):
    """{write_margin, read_current, written_level: Verdict} from the cycle figures of the cell."""
    margin, write = min((figures["write_margin"][write], write) for write in cycle.WRITES)
    level, level_write = min((figures["written_level"][write][0], write) for write in cycle.WRITES)
    ratio = figures["read_current"] / reference_current
    need_ratio = limits["read_current_ratio"] / (1 - limits["read_current_margin"])
    return {
        "write_margin": Verdict(limits["write_margin_fraction"] * vdd + limits["write_margin_margin"] - margin,
                                f"write of '{write}', {margin * 1000:.1f} mV"),
        "read_current": Verdict(need_ratio - ratio, f"{ratio:.3g} of {REFERENCE}"),
        "written_level": Verdict(limits["written_level_fraction"] * vdd + limits["written_level_margin"] - level,
                                 f"write of '{level_write}', {level:.4g} V"),
    }


def leakage_verdict(ratio, corner, limits):
    """The hold-'1' leakage ratio at the held corners, with its margin, against the limit."""
    value = min(ratio, LOST_OBJECTIVE) * limits["leakage_margin"] - limits["leakage_ratio"]
    return Verdict(value, f"{ratio:.4g} of {REFERENCE} at {corner}")


def area_verdict(area, reference_area, limits):
    ratio = area / reference_area
    return Verdict(ratio - limits["area_ratio"], f"{ratio:.4g} of {REFERENCE}")


class Evaluation(NamedTuple):
    objective: float
    objective_corner: str
    verdicts: dict
    figures: dict


class Sizer:
    """Everything fixed across the trials: the reference cell's figures, the corners and the choices."""

    def __init__(self, kit, setting, folder=tables.TABLES, drawn=None):
        from . import layout

        self.kit, self.setting, self.folder, self.drawn = kit, setting, folder, drawn
        self.corners = tables.corners(kit)
        self.corner_vdd = {corner.name: corner.vdd for corner in self.corners}
        self.cycle = cycle.design(kit)
        self.choices = choices(kit, setting, folder)
        self.layout = layout
        reference_sizes = sizes.load(kit, REFERENCE)
        self.reference_area = layout.area_um2(REFERENCE, reference_sizes)
        self.reference = {}
        held = [corner for corner in self.corners
                if corner.name in setting.objective_corners + setting.held_corners]
        for corner_name, holds in solve.solved(kit, REFERENCE, held, None, folder).items():
            if isinstance(holds, solve.SolveError):
                raise holds
            leak = [hold for hold in holds if hold.state == "1" and hold.bias == "high"][0]
            if leak.lost:
                raise SizeError(f"{REFERENCE} loses its '1' at {corner_name}")
            self.reference[corner_name] = leak.leakage
        self.reference_current, _ = cycle.read_current(kit, None, folder, cell=REFERENCE)
        self.sigmas = {}

    def vt_sigmas(self, devices):
        """{instance: sigma(VT) in V} from the kit's own mismatch term of each device's size."""
        instances, _ = solve.cell_devices(self.kit, CELL, devices)
        found = {}
        for name, (*_, device, w, l) in sorted(instances.items()):
            if (device, w, l) not in self.sigmas:
                self.sigmas[device, w, l] = self.kit.vt_sigma(device, w, l)
            found[name] = self.sigmas[device, w, l]
        return found

    def evaluate(self, picked):
        devices = devices_of(picked)
        limits = self.setting.limits
        verdicts = {"area": area_verdict(self.layout.area_um2(CELL, devices), self.reference_area, limits)}

        # The area is known at once, and a trial whose cell is too large is solved no further. The constraints
        # that were not evaluated then count as unmet by one unit, which also ranks the trial below any that was.
        if verdicts["area"].value > 0:
            unmet = {name: Verdict(1.0, "not evaluated, the area is unmet", False)
                     for name in CONSTRAINTS if name != "area"}
            return Evaluation(math.inf, "not solved", verdicts | unmet, {})
        found, levels = [], []
        solved = solve.solved(self.kit, CELL, self.corners, devices, self.folder)
        for corner in self.corners:
            holds = solved[corner.name]
            if isinstance(holds, solve.SolveError):
                text = f"not solved: {holds}"
                levels += [(state, corner.name, bias, 0.0, text) for state in solve.STATES for bias in solve.BIASES]
                continue
            found += holds
            levels += high_levels(holds)
        verdicts |= hold_verdicts(levels, limits, self.corner_vdd)
        solved = {hold.corner for hold in found}
        if all(corner in solved for corner in self.setting.objective_corners):
            ratio, where = objective_value(found, self.reference, self.setting.objective_corners)
        else:
            ratio, where = math.inf, "not solved"
        if all(corner in solved for corner in self.setting.held_corners):
            verdicts["leakage"] = leakage_verdict(*objective_value(found, self.reference, self.setting.held_corners),
                                                  limits)
        else:
            verdicts["leakage"] = leakage_verdict(math.inf, "a corner that was not solved", limits)
        figures = {"holds": found}

        # The adverse points, and after them the write and read figures, cost more than the holds, and a trial
        # that fails a hold is solved no further.
        if all(verdicts[name].value <= 0 for name in ("hold0", "hold1")):
            figures["adverse"] = mismatch.adverse_levels(self.kit, devices, self.corners, self.vt_sigmas(devices),
                                                         limits["mismatch_sigmas"], self.folder)
            verdicts |= mismatch_verdicts(figures["adverse"], limits, self.corner_vdd)
        else:
            verdicts |= {name: Verdict(1.0, "not evaluated, a hold is unmet", False)
                         for name in ("hold0_mismatch", "hold1_mismatch")}
        if all(verdicts[name].value <= 0 for name in HOLD_CONSTRAINTS):
            try:
                figures |= {"write_margin": cycle.write_margin(self.kit, devices, self.folder),
                            "read_current": cycle.read_current(self.kit, devices, self.folder)[0],
                            "written_level": cycle.written_level(self.kit, devices, self.folder,
                                                                 drawn=self.drawn)}
                verdicts |= cycle_verdicts(figures, limits, self.cycle.vdd, self.reference_current)
            except (cycle.CycleError, solve.SolveError) as error:
                if isinstance(error, solve.LeftTablesError):
                    raise
                verdicts |= {name: Verdict(1.0, f"not solved: {error}") for name in CYCLE_CONSTRAINTS}
        else:
            verdicts |= {name: Verdict(1.0, "not evaluated, a hold is unmet", False)
                         for name in CYCLE_CONSTRAINTS}
        return Evaluation(ratio, where, verdicts, figures)


def binding(trials):
    """The constraint that keeps the least violated trial from being feasible, with its case."""
    if not trials:
        raise SizeError("no trial was run")
    number, evaluation = min(trials, key=lambda item: (sum(max(0.0, verdict.value)
                                                           for verdict in item[1].verdicts.values()), item[0]))
    measured = [(name, verdict) for name, verdict in evaluation.verdicts.items() if verdict.measured]
    name, verdict = max(measured, key=lambda item: item[1].value)
    return name, verdict, number


def feasible(evaluation):
    return all(verdict.value <= 0 for verdict in evaluation.verdicts.values())


def optimise(kit, setting, folder=tables.TABLES, echo=print, drawn=None):
    """Run the study and return (the best feasible trial's number, its sizes, its Evaluation, and every
    (trial number, Evaluation, sizes) in the order run). The written level takes the capacitances that the
    extracted cell's Layout drawn adds, or the devices' alone where drawn is None."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sizer = Sizer(kit, setting, folder, drawn)
    evaluations = []

    sampler = optuna.samplers.TPESampler(seed=setting.seed, n_startup_trials=setting.startup_trials)
    study = optuna.create_study(direction="minimize", sampler=sampler)

    # the first trial has every device at its smallest bin
    study.enqueue_trial({name: label(options[0]) for name, options in sizer.choices.items()})
    started = time.monotonic()

    def objective(trial):
        picked = {}
        for name, options in sizer.choices.items():
            text = trial.suggest_categorical(name, [label(size) for size in options])
            picked[name] = options[[label(size) for size in options].index(text)]
        evaluation = sizer.evaluate(picked)
        evaluations.append((trial.number, evaluation, picked))
        if len(evaluations) % PROGRESS == 0:
            echo(progress(kit, setting, evaluations, time.monotonic() - started))
        for name in CONSTRAINTS:
            trial.set_constraint(name, float(evaluation.verdicts[name].value))
        return evaluation.objective if math.isfinite(evaluation.objective) else LOST_OBJECTIVE

    study.optimize(objective, n_trials=setting.trials, n_jobs=1)
    echo(f"size {kit.name}: {setting.trials} trials in {time.monotonic() - started:.1f} s")
    good = [(number, evaluation, picked) for number, evaluation, picked in evaluations if feasible(evaluation)]
    if not good:
        name, verdict, number = binding([(number, evaluation) for number, evaluation, _ in evaluations])
        raise SizeError(f"no trial of {setting.trials} meets every constraint; the binding constraint is {name} "
                        f"({verdict.where}, {verdict.value:+.4g} past its limit in trial {number})")
    number, evaluation, picked = min(good, key=lambda item: (item[1].objective, item[0]))
    return number, picked, evaluation, evaluations


def progress(kit, setting, evaluations, elapsed):
    """The line printed every PROGRESS trials: trials done, the best feasible objective so far, elapsed time."""
    best = min((evaluation.objective for _, evaluation, _ in evaluations if feasible(evaluation)), default=None)
    found = "no feasible trial yet" if best is None else f"best feasible objective {best:.4g}"
    return f"size {kit.name}: {len(evaluations)} of {setting.trials} trials, {found}, {elapsed:.1f} s"


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def sizes_text(kit, setting, number, picked, drawn=None):
    origin = {"command": f"stile-sizer size --kit {kit.name}", "settings": shown(setting.path),
              "sampler": "optuna TPESampler", "seed": setting.seed, "trials": setting.trials, "trial": number}
    if drawn is not None:
        origin["drawn"] = shown(drawn.path)
    data = {"cell": CELL, "kit": kit.name, "generator": "written by stile-sizer size, do not edit",
            "origin": origin, "unit": "um", "devices": devices_of(picked)}
    return json.dumps(data, indent=2) + "\n"


def report(kit, setting, number, evaluation, evaluations):
    lines = [f"{CELL} on {kit.name}: trial {number} of {setting.trials}, seed {setting.seed}",
             f"objective: hold-'1' leakage over {REFERENCE} {evaluation.objective:.4g} at "
             f"{evaluation.objective_corner}", "",
             f"{'constraint':14} {'value':>9}  case"]
    for name in CONSTRAINTS:
        verdict = evaluation.verdicts[name]
        lines.append(f"{name:14} {verdict.value:+9.4g}  {verdict.where}")
    count = sum(feasible(item[1]) for item in evaluations)
    lines += ["", f"{count} of {len(evaluations)} trials meet every constraint"]
    return "\n".join(lines)


def run(kit, settings_path=None, folder=tables.TABLES, out=None, echo=print, drawn=None):
    setting = load_setting(kit, settings_path)
    number, picked, evaluation, evaluations = optimise(kit, setting, folder, echo, drawn)
    text = sizes_text(kit, setting, number, picked, drawn)
    target = Path(out) if out else sizes.path(kit, CELL)
    write_atomic(target, text)
    echo(report(kit, setting, number, evaluation, evaluations))
    echo(f"wrote {target}")
    return target, picked, evaluation


def compare(kit, written):
    """0 when the sizes file written equals the committed one, else 1 with the differences printed."""
    committed = sizes.path(kit, CELL)
    new, old = Path(written).read_text(), committed.read_text() if committed.is_file() else ""
    if new == old:
        print(f"{written} equals {committed}")
        return 0
    ours, theirs = json.loads(new), json.loads(old) if old else {}
    for name, size in ours["devices"].items():
        before = theirs.get("devices", {}).get(name)
        if before != size:
            print(f"{name}: {label((size['w'], size['l']))} um here, {label((before['w'], before['l'])) if before else 'none'} "
                  f"in {committed}")
    if ours.get("origin") != theirs.get("origin"):
        print(f"origin: {ours.get('origin')} here, {theirs.get('origin')} in {committed}")
    print(f"{written} differs from {committed}; commit it with its netlists and layout")
    return 1
