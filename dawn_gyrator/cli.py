import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .bench import SimulationError, zin_settings
from .bias import PORTS as BIAS_PORTS
from .bias import (MAX_SAMPLES, SAMPLE_CORNERS, bounds, check_probes, corner_table, load_bias, run_corner,
                   sample_table, write_bias)
from .block import TrimWindow, write_block_benches
from .bias_layout import build_bias_layout
from .block_layout import build_block_layout
from .design import L_CODES, PORTS, Q_CODES, DesignError, load_design
from .draws import draws_table, group_draws, run_draws, seed_table
from .layout import LayoutError, build_layout
from .mismatch import MismatchError
from .netlist import render_core, write_core
from .outline import PICTURE_WIDTH, OutlineError, draw, measure
from .powerup import powerup_table, run_powerup
from .ratio import IL_BOUND, RATIO_BOUND_STEPS, il_misses, misses, ratio_table, run_block_ratio, run_ratio
from .report import run_corner as run_report_corner
from .report import write_report
from .sensitivity import run_sensitivity, sensitivity_table
from .samples import SAMPLES_FILE, empty_samples, run_samples, samples_text
from .sizing import DESIGN_FILE, WINDOW_FILE, SizingError, read_corners, write_prediction, write_sizing
from .spec import SpecError, load_spec
from .spread import SpreadError, run_offsets, shares, spread_table
from .tables import WORKERS, TableError, build_tables, tables_summary
from .temperature import run_temperatures, temperature_table
from .opmodel import ModelError
from .trim import BLOCK_PORTS, check_trim, load_trim, nominal_step, write_block, write_trim
from .trim_layout import build_trim_layout
from .window import (Grid, WindowError, budget, budget_table, corner_jobs, offset_jobs, sample_jobs,
                     search, spread, window_table)


def command_check(arguments):
    spec = load_spec(arguments.spec)
    load_design(spec.design)
    print(f"{arguments.spec}: {spec.name} on {spec.kit}, L target {spec.l_target_uh:g} uH, "
          f"{spec.current_ua:g} uA budget, {len(spec.corners)} corner{'' if len(spec.corners) == 1 else 's'}")


def command_size(arguments):
    spec = load_spec(arguments.spec)
    folder = Path(arguments.out) / spec.name
    _, path, report = write_sizing(spec, folder, workers=arguments.workers, source=Path(arguments.spec).name,
                                   provisional=arguments.provisional,
                                   accept_window_miss=arguments.accept_window_miss)
    print(report, end="")
    print(f"design     {path}")


def command_samples(arguments):
    spec = load_spec(arguments.spec)
    design = sized_design(spec, arguments.out)
    if (arguments.core is None) == (arguments.block is None):
        raise SimulationError("give one of --core and --block: the samples are drawn on the extracted core, or on "
                              "the extracted block through its own trim")
    if arguments.samples < 2:
        raise SizingError(f"--samples is {arguments.samples}; the spread needs 2 or more")
    core, block = _netlist(arguments.core, "dai_core", PORTS), None
    if arguments.block is not None:
        bias = _bias_design(spec, arguments.spec)
        trim = load_trim(_trim_path(spec, arguments.spec))
        check_trim(trim, design, bias)
        block = TrimWindow(design, bias, trim, _netlist(arguments.block, "dai", BLOCK_PORTS))
    folder = Path(arguments.out) / spec.name
    corners, grids, windows = run_samples(spec, design, folder / WINDOW_FILE, core, arguments.samples,
                                         folder / ("samples" if block is None else "block_samples"),
                                         lcodes=arguments.lcodes, workers=arguments.workers, block=block)
    path = folder / SAMPLES_FILE
    path.write_text(samples_text(design, corners, grids, windows, arguments.samples,
                                 arguments.core or arguments.block, block=block is not None))
    print(window_table(windows) + "\n" + spread(windows), end="")
    print(f"samples    {path}")
    empty = empty_samples(windows)
    if empty:
        raise SizingError(f"no window on the grid for {', '.join(empty)}; the samples file records them as nan")


def command_predict(arguments):
    spec = load_spec(arguments.spec)
    design = sized_design(spec, arguments.out)
    corners = read_corners(arguments.corners)
    path = Path(arguments.out) / spec.name / f"prediction_{Path(arguments.corners).stem}.toml"
    print(f"prediction {write_prediction(spec, design, corners, path, arguments.workers)}")


def sized_design(spec, out, given=None):
    """The design file that dawn-gyrator size wrote for the spec, or the one given."""
    path = Path(given) if given else Path(out) / spec.name / DESIGN_FILE
    if not given and not path.is_file():
        raise SizingError(f"{path}: no sized design file; run dawn-gyrator size first")
    return load_design(path)


def command_build(arguments):
    spec = load_spec(arguments.spec)
    design = sized_design(spec, arguments.out, arguments.design)
    folder = Path(arguments.out) / design.cell
    print(f"schematic  {write_core(design, folder)}")
    _layout(build_layout(design, folder), design.cell)
    if spec.bias is not None:
        bias_design = load_bias(spec.bias)
        folder = Path(arguments.out) / "dai_bias"
        print(f"schematic  {write_bias(bias_design, folder)}")
        _layout(build_bias_layout(bias_design, folder), "dai_bias")
    if spec.trim is not None:
        if spec.bias is None:
            raise SpecError(f"{arguments.spec}: field 'trim' needs field 'bias', as the trim cell's DAC runs from it")
        trim_design = load_trim(spec.trim)
        check_trim(trim_design, design, bias_design)
        folder = Path(arguments.out) / "dai_trim"
        print(f"schematic  {write_trim(trim_design, design, folder)}")
        _layout(build_trim_layout(trim_design, design, folder), "dai_trim")
        folder = Path(arguments.out) / "dai"
        print(f"schematic  {write_block(trim_design, folder)}")
        _layout(build_block_layout(design, bias_design, trim_design, folder), "dai")
        for path in write_block_benches(trim_design, folder):
            print(f"bench      {path}")


def _layout(path, cell):
    print(f"layout     {path}")
    print(f"outline    {measure(path, cell).line()}")


CELLS = ("dai_core", "dai_bias", "dai_trim", "dai")


def command_picture(arguments):
    load_spec(arguments.spec)
    for cell in CELLS:
        gds = Path(arguments.out) / cell / f"{cell}.gds"
        print(f"picture    {draw(gds, cell, gds.with_suffix('.png'), width=arguments.width)}")


def _corner(spec, name):
    for corner in spec.corners:
        if corner.name == name:
            return corner
    raise SpecError(f"{spec.name}: no corner named {name!r}")


def _report(text, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")


def _netlist(path, cell, ports):
    """A netlist of the cell given in place of its schematic, such as the extracted one, or None."""
    if path is None:
        return None
    try:
        netlist = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SimulationError(f"{path}: cannot be read (not a text file)") from None
    if not re.search(rf"(?m)^\.subckt {cell} {' '.join(ports)}\s*$", netlist):
        other = re.search(rf"(?m)^\.subckt {cell}\b(.*)$", netlist)
        found = f" (it has the ports {' '.join(other[1].split())})" if other else ""
        raise SimulationError(f"{path}: no .subckt {cell} with the ports {' '.join(ports)}{found}")
    return netlist


def command_window(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    grid = Grid(arguments.start, arguments.stop, arguments.step)
    if arguments.samples < 0:
        raise WindowError(f"--samples is {arguments.samples}; give a count of 1 or more, or leave it out")
    if arguments.samples and not arguments.corner:
        raise WindowError("--samples needs --corner, the corner whose mismatch is drawn")
    if arguments.samples:
        jobs = sample_jobs(_corner(spec, arguments.corner), arguments.samples)
    elif arguments.corner:
        jobs = corner_jobs([_corner(spec, arguments.corner)])
    else:
        jobs = corner_jobs(spec.corners)
    core = _netlist(arguments.core, "dai_core", PORTS)
    folder = Path(arguments.out) / design.cell / ("window_extracted" if core else "window")
    windows = search(design, jobs, grid, folder, lcodes=arguments.lcodes, workers=arguments.workers, core=core)
    name = f"{arguments.corner}_samples" if arguments.samples else (arguments.corner or "corners")
    _report(window_table(windows) + "\n" + spread(windows), folder / f"{name}.txt")


def command_budget(arguments):
    spec = load_spec(arguments.spec)
    design = _given_design(spec, arguments)
    corner = _corner(spec, arguments.corner)
    grid = Grid(arguments.start, arguments.stop, arguments.step)
    core = _netlist(arguments.core, "dai_core", PORTS)
    folder = Path(arguments.out) / design.cell / ("budget_extracted" if core else "budget")
    windows = search(design, offset_jobs(corner, arguments.offset_mv), grid, folder, lcodes=arguments.lcodes,
                     workers=arguments.workers, core=core)
    text = window_table(windows)
    for lcode in arguments.lcodes:
        shares = budget(design, windows, corner, arguments.offset_mv, lcode)
        text += f"\nlcode {lcode}, {corner.name}, offsets of +-{arguments.offset_mv:g} mV\n" + budget_table(shares)
    _report(text, folder / "budget.txt")


def _given_design(spec, arguments):
    """The design file given with --design, or the spec's."""
    return load_design(arguments.design or spec.design)


def _netlist_options(parser):
    parser.add_argument("--core", help="a dai_core netlist in place of the schematic, such as the extracted one")
    parser.add_argument("--design", help="a dai_core design file in place of the spec's")


def command_draws(arguments):
    spec = load_spec(arguments.spec)
    design = _given_design(spec, arguments)
    corner = _corner(spec, arguments.corner)
    core = _netlist(arguments.core, "dai_core", PORTS)
    folder = Path(arguments.out) / design.cell / ("draws_extracted" if core else "draws") / corner.name
    instances, nominal, drawn = run_draws(design, corner, arguments.samples, folder,
                                          core or render_core(design), workers=arguments.workers)
    (folder / "seeds.txt").write_text(seed_table(instances, nominal, drawn))
    _report(draws_table(group_draws(instances, nominal, drawn), nominal), folder / "draws.txt")


def _draws_command(commands):
    parser = commands.add_parser("draws", help="each device group's VT draws over mismatch seeds against the "
                                 "kit's sigma, on the schematic or a given netlist")
    parser.add_argument("spec")
    parser.add_argument("--corner", required=True, help="corner of the spec, whose mismatch section is drawn")
    parser.add_argument("--samples", type=int, default=30, help="seeds 1 to N (default 30)")
    _netlist_options(parser)
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    parser.add_argument("--out", default="build", help="folder for generated files (default build)")
    parser.set_defaults(run=command_draws)


def command_powerup(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    corner = _corner(spec, arguments.corner)
    settings = zin_settings(design)[:-1]
    label = corner.name if arguments.seed is None else f"{corner.name}_sample_{arguments.seed}"
    core = _netlist(arguments.core, "dai_core", PORTS)
    folder = Path(arguments.out) / design.cell / ("powerup_extracted" if core else "powerup") / label
    starts = run_powerup(design, settings, corner.process, corner.temp, folder, vdd=corner.vdd, seed=arguments.seed,
                         core=core)
    _report(powerup_table(starts), folder / "powerup.txt")
    if not all(start.same_state for start in starts):
        raise SimulationError(f"{label}: a setting settles elsewhere after the supply ramp than at its operating point")


def _codes(text):
    try:
        return [int(code) for code in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of whole numbers") from None


def _bias_design(spec, path):
    if spec.bias is None:
        raise SpecError(f"{path}: field 'bias' is missing, so there is no bias design to run")
    return load_bias(spec.bias)


def command_bias(arguments):
    spec = load_spec(arguments.spec)
    design = _bias_design(spec, arguments.spec)
    corners = [_corner(spec, arguments.corner)] if arguments.corner else list(spec.corners)
    sampled = []
    if arguments.samples is not None:
        if not 2 <= arguments.samples <= MAX_SAMPLES:
            raise SimulationError(f"--samples is {arguments.samples}; give 2 to {MAX_SAMPLES}, or leave it out")
        sampled = corners if arguments.corner else [_corner(spec, name) for name in SAMPLE_CORNERS]
    netlist = _netlist(arguments.netlist, "dai_bias", BIAS_PORTS)
    if netlist is not None:
        check_probes(netlist, arguments.netlist)
    limits = bounds()

    folder = Path(arguments.out) / "dai_bias" / ("corners_extracted" if netlist else "corners")
    jobs = [(corner, None) for corner in corners]
    jobs += [(corner, seed) for corner in sampled for seed in range(1, arguments.samples + 1)]

    def run(job):
        corner, seed = job
        return run_corner(design, corner, folder if seed is None else folder / "samples", core=netlist, seed=seed)

    workers = arguments.workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(run, jobs))

    results, samples = found[:len(corners)], found[len(corners):]
    source = f"netlist {arguments.netlist}" if netlist else f"schematic from {design.source}"
    _report(f"dai_bias, {source}\n" + corner_table(results, limits), folder / f"{arguments.corner or 'corners'}.txt")
    if samples:
        prefix = f"{arguments.corner}_" if arguments.corner else ""
        (folder / f"{prefix}sample_runs.txt").write_text(corner_table(samples, limits))
        groups = {corner.name: [result for result in samples if result.corner == corner.name] for corner in sampled}
        _report(sample_table(groups, limits), folder / f"{prefix}samples.txt")


def command_ratio(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    corners = [_corner(spec, arguments.corner)] if arguments.corner else list(spec.corners)
    lcodes = list(range(L_CODES)) if arguments.lcode is None else [arguments.lcode]
    if any(not 0 <= lcode < L_CODES for lcode in lcodes):
        raise SpecError(f"--lcode {arguments.lcode} is outside 0 to {L_CODES - 1}")
    workers = arguments.workers or os.cpu_count() or 1
    if arguments.block:
        trim_design = load_trim(_trim_path(spec, arguments.spec))
        bias_design = _bias_design(spec, arguments.spec)
        check_trim(trim_design, design, bias_design)
        step = nominal_step(trim_design)
        folder = Path(arguments.out) / "dai" / "ratio"

        def run(task):
            corner, lcode = task
            return run_block_ratio(design, bias_design, trim_design, corner, folder / f"{corner.name}_lcode{lcode}",
                                   lcode)
    else:
        step = design.trim.step
        folder = Path(arguments.out) / design.cell / "ratio"

        def run(task):
            corner, lcode = task
            return run_ratio(design, corner, folder / f"{corner.name}_lcode{lcode}", lcode)
    tasks = [(corner, lcode) for corner in corners for lcode in lcodes]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(run, tasks))
    results = list(zip([corner.name for corner, _ in tasks], found))
    name = "_".join([arguments.corner or "corners"] + ([] if arguments.lcode is None else [f"lcode{arguments.lcode}"]))
    _report(ratio_table(results, step), folder / f"{name}.txt")

    off = [f"{name} lcode {ratios[0].lcode}" for name, ratios in results if misses(ratios, step)]
    far = [f"{name} lcode {ratios[0].lcode}" for name, ratios in results if il_misses(ratios)]
    failures = []
    if off:
        failures.append(f"I_MP/I_ML is more than {RATIO_BOUND_STEPS:g} of a step from the code at {', '.join(off)}")
    if far:
        failures.append(f"IL is more than {100 * IL_BOUND:g}% from the sized IL at {', '.join(far)}")
    if failures:
        raise SimulationError("; ".join(failures))


def _trim_path(spec, path):
    if spec.trim is None:
        raise SpecError(f"{path}: field 'trim' is missing, so there is no trim design to run")
    return spec.trim


def command_sensitivity(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    corners = [_corner(spec, name) for name in arguments.corners]
    folder = Path(arguments.out) / design.cell / "sensitivity"
    workers = arguments.workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: run_sensitivity(design, corner, folder / corner.name, arguments.qcode),
                                corners))
    _report(sensitivity_table(results), folder / "sensitivity.txt")
    outside = [result.corner for result in results if not result.inside]
    if outside:
        raise SimulationError(f"the L sensitivity to gm1 lies outside its band at {', '.join(outside)}")


def command_report(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    core = _netlist(arguments.core, "dai_core", PORTS)
    folder = Path(arguments.out) / design.cell / ("report_extracted" if core else "report")
    workers = arguments.workers or os.cpu_count() or 1
    netlist = f"netlist {arguments.core}" if core else "schematic"
    run = f"dawn-gyrator report {arguments.spec}, {netlist}, lcode 0, qcode {Q_CODES - 1}"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: run_report_corner(design, corner, folder / corner.name, core=core),
                                spec.corners))
    print(f"datasheet  {write_report(design, results, folder, run)}")


def command_temperature(arguments):
    spec = load_spec(arguments.spec)
    design, bias_design = load_design(spec.design), _bias_design(spec, arguments.spec)
    folder = Path(arguments.out) / design.cell / "temperature"
    runs = [run_temperatures(design, bias_design, arguments.process, arguments.temps, folder / kind, stated=stated,
                             workers=arguments.workers) for kind, stated in (("kit", False), ("stated", True))]
    _report(temperature_table(*runs), folder / f"{arguments.process}.txt")


def command_spread(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    corner = _corner(spec, arguments.corner)
    folder = Path(arguments.out) / design.cell / "spread" / corner.name
    runs = run_offsets(design, corner, arguments.offset_mv, folder, arguments.qcode, arguments.workers)
    nominal, found = shares(design, runs, corner, arguments.offset_mv)
    _report(spread_table(nominal, found), folder / "spread.txt")


def command_tables(arguments):
    spec = load_spec(arguments.spec)
    design = load_design(spec.design)
    corners = [_corner(spec, arguments.corner)] if arguments.corner else list(spec.corners)
    folder = Path(arguments.out) / "tables"
    start = time.monotonic()
    found = build_tables(design, corners, folder, workers=arguments.workers)
    print(tables_summary(found), end="")
    print(f"{len(found)} tables in {folder}, {time.monotonic() - start:.0f} s")


def _temperatures(text):
    try:
        return [float(temp) for temp in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of temperatures") from None


def _grid_arguments(parser):
    parser.add_argument("spec")
    parser.add_argument("--start", type=float, default=0.85, help="lowest ratio r of the grid (default 0.85)")
    parser.add_argument("--stop", type=float, default=1.10, help="highest ratio r of the grid (default 1.10)")
    parser.add_argument("--step", type=float, default=0.005, help="grid step in r (default 0.005)")
    parser.add_argument("--lcodes", type=_codes, default=[0],
                        help="IL codes, comma-separated (default 0)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    parser.add_argument("--out", default="build", help="folder for generated files (default build)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dawn-gyrator", description="Sizes and builds gyrator-C differential active inductors on sky130A.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="read a spec file and its design file, and report what they ask")
    checking.add_argument("spec")
    checking.set_defaults(run=command_check)
    sizing = commands.add_parser("size", help="size dai_core from the spec file and write its design file and "
                                 "the prediction of its port")
    sizing.add_argument("spec")
    sizing.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    sizing.add_argument("--out", default="build", help="folder for generated files (default build)")
    sizing.add_argument("--provisional", action="store_true",
                        help="place the top code with the model's sigma(r) when the spec names no samples file")
    sizing.add_argument("--accept-window-miss", action="store_true",
                        help="write a design whose window budget leaves nothing, marked as missed, in place of "
                        "refusing it")
    sizing.set_defaults(run=command_size)
    sampling = commands.add_parser("samples", help="the Q window of mismatch samples of the extracted core at the "
                                   "sizing's binding corners, for the spread that size reads")
    sampling.add_argument("spec")
    sampling.add_argument("--core", help="the extracted dai_core netlist, whose window is searched on the core's "
                                         "testbench")
    sampling.add_argument("--block", help="the extracted dai netlist, whose window is searched through the block's "
                                          "own trim")
    sampling.add_argument("--samples", type=int, default=30, help="samples at each corner, seeds 1 to N (default 30)")
    sampling.add_argument("--lcodes", type=_codes, default=[0, 3], help="IL codes, comma-separated (default 0,3)")
    sampling.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    sampling.add_argument("--out", default="build", help="folder for generated files (default build)")
    sampling.set_defaults(run=command_samples)
    predicting = commands.add_parser("predict", help="the model's prediction of the sized design at the corners "
                                     "of another file, such as signoff/crossings.toml")
    predicting.add_argument("spec")
    predicting.add_argument("--corners", required=True, help="a TOML file of [[corner]] tables")
    predicting.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    predicting.add_argument("--out", default="build", help="folder for generated files (default build)")
    predicting.set_defaults(run=command_predict)
    building = commands.add_parser("build", help="render the netlist and benches and write the layout")
    building.add_argument("spec")
    building.add_argument("--design", help="a dai_core design file in place of the sized one")
    building.add_argument("--out", default="build", help="folder for generated files (default build)")
    building.set_defaults(run=command_build)
    windowing = commands.add_parser("window", help="find the Q window in r at corners or on mismatch samples")
    _grid_arguments(windowing)
    windowing.add_argument("--corner", help="one corner of the spec (default: all)")
    windowing.add_argument("--samples", type=int, default=0, help="mismatch samples at --corner, seeds 1 to N")
    windowing.add_argument("--core", help="a dai_core netlist in place of the schematic, such as the extracted one")
    windowing.set_defaults(run=command_window)
    budgeting = commands.add_parser("budget", help="window edge shifts per mV of VT offset on each device group")
    _grid_arguments(budgeting)
    _netlist_options(budgeting)
    budgeting.add_argument("--corner", required=True, help="corner of the spec")
    budgeting.add_argument("--offset-mv", type=float, default=2.0, help="VT offset either way (default 2 mV)")
    budgeting.set_defaults(run=command_budget)
    _draws_command(commands)
    starting = commands.add_parser("powerup", help="each qcode's operating point against a supply ramp from zero")
    starting.add_argument("spec")
    starting.add_argument("--corner", required=True, help="corner of the spec")
    starting.add_argument("--seed", type=int, default=None, help="mismatch sample (default: none)")
    starting.add_argument("--core", help="a dai_core netlist in place of the schematic, such as the extracted one")
    starting.add_argument("--out", default="build", help="folder for generated files (default build)")
    starting.set_defaults(run=command_powerup)
    rating = commands.add_parser("ratio", help="I_MP/I_ML from the device currents against each qcode's ratio")
    rating.add_argument("spec")
    rating.add_argument("--corner", help="one corner of the spec (default: all)")
    rating.add_argument("--lcode", type=int, default=None, help="one IL code (default: all)")
    rating.add_argument("--block", action="store_true",
                        help="through the bias and trim cells of the block dai, with the codes on its pins")
    rating.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    rating.add_argument("--out", default="build", help="folder for generated files (default build)")
    rating.set_defaults(run=command_ratio)

    sensing = commands.add_parser("sensitivity", help="L against gm1 over a central +-5%% IL step at the Lmax setting")
    sensing.add_argument("spec")
    sensing.add_argument("--corners", type=lambda text: text.split(","), default=["tt_27"],
                         help="comma-separated corners of the spec (default tt_27)")
    sensing.add_argument("--qcode", type=int, default=Q_CODES - 1, help="IQ code (default the top code)")
    sensing.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    sensing.add_argument("--out", default="build", help="folder for generated files (default build)")
    sensing.set_defaults(run=command_sensitivity)

    reporting = commands.add_parser("report", help="a Markdown datasheet with plots of Zin, L, Q and Re(Zin) at the corners")
    reporting.add_argument("spec")
    reporting.add_argument("--core", help="a dai_core netlist, such as the extracted one, in place of the schematic")
    reporting.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    reporting.add_argument("--out", default="build", help="folder for generated files (default build)")
    reporting.set_defaults(run=command_report)
    heating = commands.add_parser("temperature", help="L over temperature with the PTAT bias, with the kit's resistors "
                                  "and with R1 carrying its stated coefficient")
    heating.add_argument("spec")
    heating.add_argument("--process", default="tt", choices=("tt", "ss", "ff", "sf", "fs"), help="default tt")
    heating.add_argument("--temps", type=_temperatures, default=[-40.0, 0.0, 27.0, 85.0, 125.0],
                         help="temperatures in C, comma-separated (default -40,0,27,85,125)")
    heating.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    heating.add_argument("--out", default="build", help="folder for generated files (default build)")
    heating.set_defaults(run=command_temperature)
    spreading = commands.add_parser("spread", help="L and gm1 against a VT offset on each device group, and the "
                                    "spread of L from the kit's mismatch")
    spreading.add_argument("spec")
    spreading.add_argument("--corner", required=True, help="corner of the spec")
    spreading.add_argument("--offset-mv", type=float, default=2.0, help="VT offset either way (default 2 mV)")
    spreading.add_argument("--qcode", type=int, default=Q_CODES - 1, help="IQ code (default the top code)")
    spreading.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    spreading.add_argument("--out", default="build", help="folder for generated files (default build)")
    spreading.set_defaults(run=command_spread)
    tabling = commands.add_parser("tables", help="gm/ID, ID/W and capacitance tables of the core's devices at the "
                                  "spec's corners, from the cache when it is current")
    tabling.add_argument("spec")
    tabling.add_argument("--corner", help="one corner of the spec (default: all)")
    tabling.add_argument("--workers", type=int, default=WORKERS,
                         help=f"ngspice processes at once (default {WORKERS})")
    tabling.add_argument("--out", default="build", help="folder for generated files (default build)")
    tabling.set_defaults(run=command_tables)
    picturing = commands.add_parser("picture",
                                    help="a PNG of each cell's built layout, drawn with KLayout beside its GDS")
    picturing.add_argument("spec")
    picturing.add_argument("--width", type=int, default=PICTURE_WIDTH, help=f"pixels (default {PICTURE_WIDTH})")
    picturing.add_argument("--out", default="build", help="folder of the built layouts (default build)")
    picturing.set_defaults(run=command_picture)
    biasing = commands.add_parser("bias", help="the PTAT bias cell's current and start-up at the corners, against "
                                  "their bounds, and on mismatch samples")
    biasing.add_argument("spec")
    biasing.add_argument("--corner", help="one corner of the spec (default: all)")
    biasing.add_argument("--netlist", help="a dai_bias netlist in place of the schematic, such as the extracted one")
    biasing.add_argument("--samples", type=int, default=None,
                         help=f"mismatch samples, seeds 1 to N up to {MAX_SAMPLES}, at --corner or at "
                         f"{' and '.join(SAMPLE_CORNERS)} (default: none)")
    biasing.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores)")
    biasing.add_argument("--out", default="build", help="folder for generated files (default build)")
    biasing.set_defaults(run=command_bias)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (SpecError, DesignError, LayoutError, SimulationError, WindowError, TableError, SizingError,
            ModelError, SpreadError, MismatchError, OutlineError) as error:
        print(f"dawn-gyrator: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
