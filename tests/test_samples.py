import math

import pytest

from dawn_gyrator import PROJECT_ROOT, sizing
from dawn_gyrator.design import load_design
from dawn_gyrator.samples import empty_samples, read_window, sample_grid, samples_text
from dawn_gyrator.sizing import Edge, SizingError
from dawn_gyrator.spec import Corner
from dawn_gyrator.window import Grid, Window

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"
EDGES = [("ff_125", 0, 0.9268, 0.9950), ("ss_m40", 3, 0.8968, 0.9763), ("tt_27", 0, 0.9112, 0.9881)]


def window_file(tmp_path, design, key=None, body=None):
    lines = [f'key = "{key or sizing.sample_key(design)}"', 'q_corner = "ff_125"', 'stable_corner = "ss_m40"']
    for corner, lcode, q_start, stable in EDGES:
        lines += ["[[edge]]", f'corner = "{corner}"', f"lcode = {lcode}", f"q_start = {q_start}",
                  f"stable_to = {stable}"]
    path = tmp_path / "window.toml"
    path.write_text(body if body is not None else "\n".join(lines) + "\n")
    return path


def test_window_file_gives_the_binding_corners(tmp_path):
    design = load_design(DESIGN)
    corners, edges = read_window(window_file(tmp_path, design), design)
    assert corners == ["ff_125", "ss_m40"]
    assert len(edges) == 3


def test_key_ignores_the_file_and_the_top_code():
    design = load_design(DESIGN)
    other = sizing.replace(design, source="elsewhere.toml", trim=sizing.Trim(0.9, 0.01))
    assert sizing.sample_key(other) == sizing.sample_key(design)
    assert sizing.sample_key(sizing.replace(design, il_ua=design.il_ua + 0.05)) != sizing.sample_key(design)


@pytest.mark.parametrize("key, body, words", [
    ("0123", None, "another core"),
    (None, "[[edge]\n", "cannot be read"),
    (None, 'key = "{key}"\nq_corner = "ff_125"\n', "needs q_corner, stable_corner"),
])
def test_window_file_refuses(tmp_path, key, body, words):
    design = load_design(DESIGN)
    if body is not None:
        body = body.replace("{key}", sizing.sample_key(design))
    with pytest.raises(SizingError, match=words):
        read_window(window_file(tmp_path, design, key, body), design)
    with pytest.raises(SizingError, match="no window file"):
        read_window(tmp_path / "missing.toml", design)


def test_grid_reaches_past_the_sampled_corners_only():
    # The lowest q_start of ff_125 and ss_m40 is 0.8968 and their highest stable_to 0.9950; tt_27 is not drawn
    grid = sample_grid(EDGES, ["ff_125", "ss_m40"])
    assert grid.start == pytest.approx(math.floor((0.8968 - 0.03) / 0.005) * 0.005)
    assert grid.stop == pytest.approx(0.9950 + 0.06)
    with pytest.raises(SizingError, match="no edges at tt_125"):
        sample_grid(EDGES, ["tt_125"])


def test_samples_text_reads_back_as_a_spread(tmp_path):
    design = load_design(DESIGN)
    grid = Grid(0.85, 1.05, 0.005)
    corners = [Corner("ff_125", "ff", 1.8, 125), Corner("ss_m40", "ss", 1.8, -40)]
    windows = []
    for corner, q_starts, stables in (("ff_125", (0.93, 0.95), (0.99, 1.0)), ("ss_m40", (0.90, 0.91), (0.97, 0.98))):
        windows.append(Window(f"{corner}_nominal", 0, 0.94, 0.995, None, grid))
        windows += [Window(f"{corner}_sample_{seed}", 0, q, s, None, grid)
                    for seed, (q, s) in enumerate(zip(q_starts, stables), 1)]
    path = tmp_path / "samples.toml"
    path.write_text(samples_text(design, corners, {"ff_125": grid, "ss_m40": grid}, windows, 2,
                                 "build/extracted/dai_core.spice"))
    edges = [Edge("ff_125", 0, 0.93, 0.99, 0.93, 0.99), Edge("ss_m40", 0, 0.90, 0.97, 0.90, 0.97)]
    spread = sizing.read_spread(path, design, edges)
    # Pairs 0.02 and 0.01 apart give sd 0.014142 and 0.007071. Against the schematic's edges the samples' means
    # lie 0.94 - 0.93 and 0.905 - 0.90 higher in q_start, and 0.995 - 0.99 and 0.975 - 0.97 in stable_to
    assert (spread.q_sigma, spread.stable_sigma) == pytest.approx((0.0141421, 0.0070711), abs=1e-6)
    assert (spread.q_shift, spread.stable_shift) == pytest.approx((0.01, 0.005))


def test_sample_without_a_window_is_named_and_refused(tmp_path):
    design = load_design(DESIGN)
    grid = Grid(0.85, 1.05, 0.005)
    windows = [Window("ss_m40_nominal", 0, 0.9, 0.97, None, grid), Window("ss_m40_sample_1", 0, 0.91, 0.98, None, grid),
               Window("ss_m40_sample_2", 0, None, 0.95, "Re(Zin) below zero", grid)]
    assert empty_samples(windows) == ["ss_m40_sample_2 lcode 0"]
    path = tmp_path / "samples.toml"
    path.write_text(samples_text(design, [Corner("ss_m40", "ss", 1.8, -40)], {"ss_m40": grid}, windows, 2, "netlist"))
    with pytest.raises(SizingError, match="finite"):
        sizing.read_spread(path, design, [Edge("ss_m40", 0, 0.9, 0.97, 0.9, 0.97)])
