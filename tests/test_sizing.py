import dataclasses
import math
import shutil

import pytest

from arlo_bank import kits, sizing
from arlo_bank.primitives import SizeError
from arlo_bank.sim import SimError
from arlo_bank.sizing import plan
from arlo_bank.sizing.plan import Band, Rows
from arlo_bank.sizing.tables import COLUMNS, MOVING, read_tables

ROWS = Rows(f_low=165.0, f_high=230.0, overlap=1.0)


def ladder(f_high=240.0, f_low=160.0, least=3.0, at=4):
    """Eleven bands 9.5 MHz wide from f_high down, each overlapping the next by 3 MHz and band pair (at, at + 1)
    by least; band 10 reaching down to f_low."""
    bands, top = [], f_high
    for k in range(11):
        bands.append(Band(k, top - 9.5, top))
        top = top - 9.5 + (least if k == at else 3.0)
    bands[-1] = Band(10, f_low, bands[-1].f_max)
    return bands


# resonance


def test_resonance_by_hand():
    # 40 nH and 11.97 pF per side: sqrt(LC) = 0.691954 ns, 1 / (2 pi 0.691954 ns) = 230.009 MHz
    assert plan.resonance_mhz(40e-9, 11970.0) == pytest.approx(230.009, abs=0.01)
    # the differential tank, 80 nH with half the capacitance, resonates at the same frequency
    assert plan.resonance_mhz(80e-9, 11970.0 / 2) == pytest.approx(plan.resonance_mhz(40e-9, 11970.0), rel=1e-12)
    # C per side taken as the differential C would read sqrt(2) high
    assert plan.resonance_mhz(40e-9, 11970.0 / 2) / plan.resonance_mhz(40e-9, 11970.0) == pytest.approx(math.sqrt(2))
    assert plan.c_for_mhz(40e-9, 230.009) == pytest.approx(11970.0, rel=1e-5)
    with pytest.raises(SizeError):
        plan.resonance_mhz(40e-9, -1.0)


# margins


@pytest.mark.parametrize("least, passes", [(0.99, False), (1.01, True)])
def test_overlap_just_past_the_limit(least, passes):
    found = plan.margins("tt", ladder(least=least), ROWS)
    assert found.pair == (4, 5)
    assert found.overlap == pytest.approx(least - 1.0)
    assert plan.holds([found], ROWS, 0.0, 0.0) is passes


@pytest.mark.parametrize("f_high, passes", [(229.9, False), (230.1, True)])
def test_f_high_just_past_the_limit(f_high, passes):
    found = plan.margins("tt", ladder(f_high=f_high), ROWS)
    assert found.f_high == pytest.approx(f_high - 230.0)
    assert plan.holds([found], ROWS, 0.0, 0.0) is passes


@pytest.mark.parametrize("f_low, passes", [(165.1, False), (164.9, True)])
def test_f_low_just_past_the_limit(f_low, passes):
    assert plan.holds([plan.margins("tt", ladder(f_low=f_low), ROWS)], ROWS, 0.0, 0.0) is passes


def test_a_band_that_does_not_extend_the_range_is_no_overlap():
    assert plan.overlap(Band(6, 180.5, 190.0), Band(5, 180.0, 195.0)) == pytest.approx(-0.5)
    assert plan.overlap(Band(6, 170.0, 181.0), Band(5, 180.0, 195.0)) == pytest.approx(1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_overlap_and_worst_corner_in_either_order(reverse):
    bands = ladder(least=1.5, at=7)
    found = plan.margins("tt", bands[::-1] if reverse else bands, ROWS)
    assert found.pair == (7, 8) and found.overlap == pytest.approx(0.5)
    corners = [plan.margins("ss_hot", ladder(f_high=231.0), ROWS), plan.margins("ff_cold", ladder(f_low=164.0, least=2.0), ROWS)]
    worst = plan.worst(corners[::-1] if reverse else corners)
    assert worst["f_high"].corner == "ss_hot" and worst["f_low"].corner == "ff_cold" and worst["overlap"].corner == "ff_cold"
    assert worst["f_low"].f_low == pytest.approx(1.0) and worst["overlap"].overlap == pytest.approx(1.0)


def test_the_per_side_amplitude_is_half_the_swing():
    assert plan.per_side_amplitude({"bias": {"swing_target_v": 1.1}}) == pytest.approx(0.55)
    with pytest.raises(SizeError, match="swing_target_v"):
        plan.per_side_amplitude({"bias": {}})


# tables and design files


@pytest.fixture
def tables(tmp_path, root):
    folder = tmp_path / "tables"
    shutil.copytree(root / "tests/cases/sizing/sky130", folder)
    return folder


def test_recorded_tables_read(tables):
    found = read_tables("sky130", tables)
    assert set(found) == set(COLUMNS)
    assert [row["k"] for row in found["band_array"] if row["corner"] == "tt"] == list(range(11))


def test_missing_garbled_and_other_kits_tables_fail(tables, root):
    with pytest.raises(kits.KitError, match="nokit"):
        read_tables("nokit", tables)
    (tables / "mim.csv").unlink()
    with pytest.raises(SimError, match="mim.csv: no such table"):
        read_tables("sky130", tables)
    shutil.copy(root / "tests/cases/sizing/sg13g2/mim.csv", tables / "mim.csv")
    with pytest.raises(SimError, match="a table of kit sg13g2, not of sky130"):
        read_tables("sky130", tables)
    text = (root / "tests/cases/sizing/sky130/mim.csv").read_text()
    (tables / "mim.csv").write_text(text.replace("\ntt,", "\ntt,x", 1))
    with pytest.raises(SimError, match="not a finite number"):
        read_tables("sky130", tables)


def test_tables_older_than_the_views_fail(tables, tmp_path):
    views = tmp_path / "spice"
    views.mkdir()
    (views / "band_unit.spice").write_text("* view\n")
    with pytest.raises(SimError, match="older than the views"):
        read_tables("sky130", tables, views)


def design_files(tmp_path, root, choices=None, plan_text=None):
    """The kit's two design files under tmp_path, either replaced by the text given."""
    folder = tmp_path / "designs/lc_core"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sky130.toml").write_text(choices or (root / "designs/lc_core/sky130.toml").read_text())
    (folder / "sky130.plan.toml").write_text(plan_text or (root / "designs/lc_core/sky130.plan.toml").read_text())
    return tmp_path


def test_a_key_in_both_design_files_fails(tmp_path, root):
    choices = (root / "designs/lc_core/sky130.toml").read_text().replace("[band_unit]\n", "[band_unit]\nmim_side = 26\n")
    with pytest.raises(SizeError, match=r"\[band_unit\] mim_side is in both"):
        sizing.load_design("sky130", design_files(tmp_path, root, choices=choices))


def test_a_plan_of_the_other_kit_or_without_its_line_fails(tmp_path, root):
    text = (root / "designs/lc_core/sky130.plan.toml").read_text()
    with pytest.raises(SizeError, match="plan of kit sg13g2"):
        sizing.load_design("sky130", design_files(tmp_path, root, plan_text=text.replace("KIT=sky130", "KIT=sg13g2")))
    with pytest.raises(SizeError, match="first line"):
        sizing.load_design("sky130", design_files(tmp_path, root, plan_text=text.split("\n", 1)[1]))


def test_nokit_fails(root):
    with pytest.raises(kits.KitError, match="nokit"):
        plan.make_plan("nokit", root)


# the committed plan


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_committed_plan_is_a_fixed_point_of_a_recorded_run(root, kit):
    """tests/cases/sizing holds the tables of one make tables run; CI's [[rebuilt]] holds the plan to fresh ones."""
    result = plan.make_plan(kit, root, root / "tests/cases/sizing" / kit)
    assert "uncommitted" not in (root / f"designs/lc_core/{kit}.plan.toml").read_text().split("\n")[0]
    assert result.sizes == result.built
    assert plan.holds(result.margins, result.rows, 0.0, 0.0)
    assert result.least_n is not None and result.least_n <= 10


def test_a_plan_that_does_not_converge_fails(tmp_path, root, monkeypatch):
    shutil.copytree(root / "designs", tmp_path / "designs")
    built = plan.built_sizes(sizing.load_design("sky130", tmp_path))
    sides = iter([27.0, 28.0, 29.0, 30.0, 31.0])

    def moving(kit_name, where):
        sizes = dataclasses.replace(built, unit_mim_side=next(sides))
        result = plan.Result(sizes, built, 0.55, [], [], {}, {}, 10, ROWS)
        return [], result

    monkeypatch.setattr(plan, "write_plan", moving)
    (tmp_path / "build/sky130").mkdir(parents=True)
    (tmp_path / "build/sky130/plan.toml").write_text((root / "designs/lc_core/sky130.plan.toml").read_text())
    with pytest.raises(SizeError, match=r"no fixed point in 4 rounds.*\(27, 8.*then \(30, 8"):
        plan.size("sky130", tmp_path, build=lambda: None, characterise=lambda: None)


def test_moving_tables_are_read_from_the_figures_folder(tmp_path, root):
    shutil.copytree(root / "tests/cases/sizing/sky130", tmp_path / "figures")
    (tmp_path / "tables").mkdir()
    for name in sorted(set(COLUMNS) - set(MOVING)):
        (tmp_path / "figures" / f"{name}.csv").rename(tmp_path / "tables" / f"{name}.csv")
    assert set(read_tables("sky130", tmp_path / "tables", figures=tmp_path / "figures")) == set(COLUMNS)
    with pytest.raises(SimError, match="band_array.csv: no such table"):
        read_tables("sky130", tmp_path / "tables")


@pytest.mark.parametrize("side, planned", [(19.6, 19.6), (15.0, 19.4), (24.0, 19.4)])
def test_the_fixed_mim_keeps_its_size_while_its_margins_hold(tmp_path, root, side, planned):
    for name in ("designs", "signoff"):
        shutil.copytree(root / name, tmp_path / name)
    path = tmp_path / "designs/lc_core/sky130.plan.toml"
    text = path.read_text()
    assert "fixed_mim_side = 19.5\n" in text
    path.write_text(text.replace("fixed_mim_side = 19.5\n", f"fixed_mim_side = {side}\n"))
    result = plan.make_plan("sky130", tmp_path, root / "tests/cases/sizing/sky130")
    assert result.sizes.fixed_mim_side == planned
    assert (result.sizes == result.built) is (side == planned)


# cells that the plan must grow


def recorded_plan(root, kit):
    from arlo_bank.sim import Setup

    design = sizing.load_design(kit, root)
    setup = Setup(kit, root)
    corners = plan.corners_of(setup, read_tables(kit, root / "tests/cases/sizing" / kit))
    return corners, plan.built_sizes(design), plan.choices(design), plan.limit_rows(setup)


def test_a_short_window_grows_the_unit(root):
    corners, built, choices, rows = recorded_plan(root, "sg13g2")
    # each step at 70 %: ten units no longer span the window with any fixed MIM
    short = [dataclasses.replace(one, array=tuple(one.array[0] + 0.7 * (c - one.array[0]) for c in one.array)) for one in corners]
    sizes, found = plan.solve(short, built, 0.36, rows, choices, kits.get("sg13g2"))
    assert sizes.unit_mim_side > built.unit_mim_side
    assert plan.holds(found, rows, choices["f_margin"], choices["overlap_margin_mhz"])
    # at 3 % no unit within the kit's plates closes it
    tiny = [dataclasses.replace(one, array=tuple(one.array[0] + 0.03 * (c - one.array[0]) for c in one.array)) for one in corners]
    with pytest.raises(SizeError, match="no factor up to 16|outside the kit's MIM plate"):
        plan.solve(tiny, built, 0.36, rows, choices, kits.get("sg13g2"))


def narrowed(corners, share):
    """The varactor's range cut to share of itself at every amplitude."""
    return [dataclasses.replace(one, varactor=tuple((a, high + share * (low - high), high) for a, low, high in one.varactor))
            for one in corners]


def test_a_short_varactor_grows_its_gates_and_coupling(root):
    corners, built, choices, rows = recorded_plan(root, "sg13g2")
    sizes, found = plan.solve(narrowed(corners, 0.4), built, 0.36, rows, choices, kits.get("sg13g2"))
    # the narrower range narrows the window too, so the unit may grow first
    assert sizes.varactor_rows > built.varactor_rows and sizes.coupling_side > built.coupling_side
    assert plan.holds(found, rows, choices["f_margin"], choices["overlap_margin_mhz"])


def test_a_varactor_whose_coupling_plates_are_full_fails_with_the_remedy(root):
    corners, built, choices, rows = recorded_plan(root, "sky130")
    with pytest.raises(SizeError, match="coupling_side .* add \\[varactor\\] coupling_columns"):
        plan.solve(narrowed(corners, 0.4), built, 0.55, rows, choices, kits.get("sky130"))


# the switch, the pair, the tail and the bias bounds on the recorded tables


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_switch_shrunk_cuts_the_plans_switch_to_sizings_fault_count(root, kit):
    result = plan.make_plan(kit, root, root / "tests/cases/sizing" / kit)
    patch = (root / "tests/faults" / kit / "switch_shrunk.patch").read_text()
    assert f"-switch_nf = {result.sizes.switch_fingers}\n" in patch
    assert f"+switch_nf = {result.switch.fault_fingers}\n" in patch
    assert result.switch.fault_q <= 19.0 and result.switch.q_alone >= 20.0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_band_holds_the_swing_target_and_the_pair_starts(root, kit):
    result = plan.make_plan(kit, root, root / "tests/cases/sizing" / kit)
    target = 2 * result.amplitude
    assert min(one.least for one in result.swings) >= target * (1 - 1e-3)
    assert result.startup.margin >= 3.0
    assert result.currents == tuple(sorted(result.currents))
    assert 1 <= result.rounds < plan.drive.SWING_ROUNDS


def test_a_swing_that_reaches_no_fixed_point_fails_with_its_history(root, monkeypatch):
    monkeypatch.setattr(plan.drive, "SWING_ROUNDS", 1)
    with pytest.raises(SizeError, match=r"no fixed point in 1 rounds; the largest amplitude moved by [0-9.]+ mV"):
        plan.make_plan("sky130", root, root / "tests/cases/sizing/sky130")


@pytest.mark.parametrize("table, column", [("pair_sweep", "v_tail_v"), ("bias", "vg_c_pf"), ("switch", "ron_ohm"),
                                           ("varactor_q", "q_vhi")])
def test_a_garbled_drive_table_fails(tmp_path, root, table, column):
    folder = tmp_path / "tables"
    shutil.copytree(root / "tests/cases/sizing/sky130", folder)
    path = folder / f"{table}.csv"
    lines = path.read_text().split("\n")
    lines[1] = lines[1].replace(column, "garbled")
    path.write_text("\n".join(lines))
    with pytest.raises(SimError, match="header"):
        read_tables("sky130", folder)
    path.unlink()
    with pytest.raises(SimError, match="no such table"):
        read_tables("sky130", folder)


def test_switch_table_against_the_first_calculation(root):
    # Ron x W of nfet_01v8 at L = 0.15 um, Vds = 10 mV: 769, 1087 and 570 ohm um at tt, ss_hot and ff_cold
    # ("Sizing of the LC core on both kits", the band unit's first calculation, run C); the table is the
    # small-signal Ron of the plan's switch, 3.6 um a finger
    design = sizing.load_design("sky130", root)["band_unit"]
    width = design["switch_w_finger"] * design["switch_nf"]
    rows = {row["corner"]: row for row in read_tables("sky130", root / "tests/cases/sizing/sky130")["switch"]}
    for corner, ron_w in (("tt", 769), ("ss_hot", 1087), ("ff_cold", 570)):
        assert rows[corner]["fingers"] == design["switch_nf"]
        assert rows[corner]["ron_ohm"] * width == pytest.approx(ron_w, rel=0.02), corner
