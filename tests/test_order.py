import pytest

from arlo_bank import kits
from arlo_bank.compiler import order
from arlo_bank.compiler.order import Group, OrderError, Rule

PITCH = (72.96, 28.385)  # um, the SKY130 band array's
GRID = kits.get("sky130").GRID


def points(placed, names, pitch=PITCH):
    return [(column * pitch[0], row * pitch[1]) for name in names for column, row in placed[name]]


def grid_centre(columns, rows, pitch=PITCH):
    return ((columns - 1) / 2 * pitch[0], (rows - 1) / 2 * pitch[1])


@pytest.mark.parametrize("columns, rows", [(1, 10), (2, 5)])
def test_thermometer_steps_stay_centred(columns, rows):
    names = [f"B{k}" for k in range(10)]
    placed = order.common_centroid([Group(name, 1) for name in names], Rule("common_centroid", columns, rows))
    assert sorted(site for name in names for site in placed[name]) == [(c, r) for c in range(columns) for r in range(rows)]
    steps = [(f"after {names[k - 1]}", points(placed, names[:k])) for k in range(1, 11)]
    worst = order.check(steps, PITCH, grid_centre(columns, rows))
    assert worst.ratio <= 0.5 + 1e-12


def test_weighted_groups_each_centred_on_16_by_16():
    groups = [Group("D0", 1)] + [Group(f"D{k + 1}", 2 ** k) for k in range(8)]
    placed = order.common_centroid(groups, Rule("common_centroid", 16, 16))
    sites = [site for group in groups for site in placed[group.name]]
    assert sorted(sites) == [(c, r) for c in range(16) for r in range(16)]
    assert [len(placed[group.name]) for group in groups] == [group.units for group in groups]
    sets = [(group.name, points(placed, [group.name])) for group in groups if group.units > 1]
    assert len(sets) == 7
    order.check(sets, PITCH, grid_centre(16, 16))


# half a pitch passes, one grid step more fails
@pytest.mark.parametrize("axis", [0, 1])
def test_half_a_pitch_passes_and_one_grid_step_more_fails(axis):
    step = [0.0, 0.0]
    step[axis] = PITCH[axis]
    pair = [(0.0, 0.0), tuple(step)]
    worst = order.check([("pair", pair)], PITCH, (0.0, 0.0))
    assert worst.axis == "xy"[axis] and worst.ratio == pytest.approx(0.5) and worst.within

    shift = [0.0, 0.0]
    shift[axis] = GRID
    moved = [(x + shift[0], y + shift[1]) for x, y in pair]
    with pytest.raises(OrderError, match=f"pair lies .* off centre in {'xy'[axis]}"):
        order.check([("pair", moved)], PITCH, (0.0, 0.0))


@pytest.mark.parametrize("first", ["small", "large"])
def test_worst_offset_is_the_larger_in_either_order(first):
    # small is further off in um, large in pitches
    small = ("small", [(20.0, 0.0)])
    large = ("large", [(0.0, 10.0)])
    sets = [small, large] if first == "small" else [large, small]
    worst = order.worst_offset(sets, PITCH, (0.0, 0.0))
    assert (worst.what, worst.axis) == ("large", "y")
    assert worst.offset == pytest.approx(10.0) and worst.ratio == pytest.approx(10.0 / PITCH[1])


def ones(count):
    return [Group(f"B{k}", 1) for k in range(count)]


@pytest.mark.parametrize("groups, rule, message", [
    ([], Rule("common_centroid", 1, 10), "no groups"),
    ([Group("B0", 0), *ones(10)[1:]], Rule("common_centroid", 1, 9), "group B0 has 0 units"),
    ([Group("B0", -1), *ones(10)[1:]], Rule("common_centroid", 1, 8), "group B0 has -1 units"),
    ([Group("B0", 1.5), *ones(10)[1:]], Rule("common_centroid", 1, 10), "group B0 has 1.5 units"),
    ([Group("B0", "1"), *ones(10)[1:]], Rule("common_centroid", 1, 10), "group B0 has '1' units"),
    (ones(11), Rule("common_centroid", 1, 10), "hold 11 units .* 1 x 10 = 10 sites"),
    (ones(9), Rule("common_centroid", 1, 10), "hold 9 units .* 1 x 10 = 10 sites"),
    (ones(10), Rule("interleaved", 1, 10), "no placement rule 'interleaved'"),
    (ones(10), Rule("common_centroid", 0, 10), "columns must be a whole number of at least 1, not 0"),
    ([*ones(9), Group("B3", 1)], Rule("common_centroid", 1, 10), "group B3 is named twice"),
])
def test_bad_groups_and_rules_are_named(groups, rule, message):
    with pytest.raises(OrderError, match=message):
        order.common_centroid(groups, rule)


def test_counts_that_some_order_centres_are_accepted():
    # an order made up here: three mirrored pairs, the middle column's ends, the centre last
    placed = {"G0": [(0, 0), (2, 2), (0, 2), (2, 0), (0, 1), (2, 1)], "G1": [(1, 0), (1, 2)], "G2": [(1, 1)]}
    order.check(order.centres(placed, ["G0", "G1", "G2"], (1.0, 1.0)), (1.0, 1.0), (1.0, 1.0))
    placed = order.common_centroid([Group("G0", 6), Group("G1", 2), Group("G2", 1)], Rule("common_centroid", 3, 3))
    assert placed["G2"] == [(1, 1)]
