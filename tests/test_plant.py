import json

import numpy as np
import pytest

from model import plant
from model.plant import LEVELS, NODE_A, NODE_B, PAD_P, PAD_N, Plant, PlantError


@pytest.fixture
def curves():
    return plant.resistive_curves()


def test_levels_of_the_resistive_driver(curves):
    p = Plant(curves, noise=False)
    z = curves.pad["zpu"]
    diff = [np.subtract(*p.pads(L, z, z, (0, 0), (0, 0))) for L in LEVELS]
    # code 28 is 3000 / 0.995 ohm a unit, so 50.25 ohm a side into 50 ohm to vdd/2 (the trim cancels)
    z = 3000 / 0.995 / 60
    assert diff[3] == pytest.approx(0.7 * 56 / 60 * 50 / (50 + z), rel=1e-9)
    assert diff[1] == pytest.approx(-diff[2]) and diff[1] == pytest.approx(diff[0] / 3, rel=1e-9)
    assert plant.rlm(diff) == pytest.approx(1.0)


def test_outer_code_moves_outer_levels_only(curves):
    p = Plant(curves, noise=False)
    z = curves.pad["zpu"]
    base = [np.subtract(*p.pads(L, z, z, (0, 0), (0, 0))) for L in LEVELS]
    ab = plant.ab_from_code(0, 16)
    moved = [np.subtract(*p.pads(L, z, z, ab, ab)) for L in LEVELS]
    step = (base[3] - base[0]) / 3
    assert (moved[3] - base[3]) / step == pytest.approx(0.107, abs=0.003)
    assert moved[2] == pytest.approx(base[2], abs=1e-9)


def test_replica_nodes_move_the_right_way(curves):
    p = Plant(curves, noise=False)
    assert p.node_a(30) > p.node_a(29)
    assert p.node_b(28, 30) < p.node_b(28, 29)
    assert p.node_b(29, 28) > p.node_b(28, 28)
    assert p.node_b(28, 28) == pytest.approx(0.35, abs=2e-3)
    assert Plant(curves, rext_open=True, noise=False).node_a(28) == pytest.approx(0.7)


def test_decision_follows_the_swap_convention(curves):
    # node A at code 28 sits at 0.3491 V; the ladder code 510 at 0.3490 V, 512 at 0.3504 V
    p = Plant(curves, noise=False)
    assert p.decide(NODE_A, 0, 510, 28, 28, 3) == 1
    assert p.decide(NODE_A, 0, 512, 28, 28, 3) == 0
    assert p.decide(NODE_A, 1, 510, 28, 28, 3) == 0
    assert p.decide(NODE_A, 1, 512, 28, 28, 3) == 1


def test_offset_shifts_both_searches_oppositely(curves):
    # with +10 mV of offset the swap = 0 trip moves 10 mV down the ladder and the swap = 1 trip up
    p = Plant(curves, offset_v=0.010, noise=False)
    v = p.node_a(28)
    lad = curves.ladder_v
    trip0 = next(c for c in range(1024) if p.decide(NODE_A, 0, c, 28, 28, 3) == 0)
    trip1 = next(c for c in range(1024) if p.decide(NODE_A, 1, c, 28, 28, 3) == 1)
    assert lad[trip0] == pytest.approx(v + 0.010, abs=0.0007)
    assert lad[trip1] == pytest.approx(v - 0.010, abs=0.0007)


def test_load_cases(curves):
    z = curves.pad["zpu"]
    vp, vn = Plant(curves, load="open", noise=False).pads(-3, z, z, (0, 0), (0, 0))
    assert vp < 0.03 and vn > 0.67
    vp, vn = Plant(curves, load="short", noise=False).pads(3, z, z, (0, 0), (0, 0))
    assert abs(vp - vn) < 0.01
    vp, vn = Plant(curves, load="ground", noise=False).pads(3, z, z, (0, 0), (0, 0))
    assert vp < 0.1 and vn < 0.1


def test_outer_compression(curves):
    p = Plant(curves, outer_compression=0.3, noise=False)
    z = curves.pad["zpu"]
    d = [np.subtract(*p.pads(L, z, z, (0, 0), (0, 0))) for L in LEVELS]
    step = d[2] - d[1]
    assert (d[3] - d[2]) / step == pytest.approx(0.7, abs=1e-6)


def test_pins_to_choices_and_sums():
    # neutral code: +M on the 2-unit segment, -M on the other five (bit i = segment i)
    selm, sell = 0b111111, 0
    pos_p = 0b000001
    assert plant.choices_from_pins(selm, sell, pos_p, "p") == (0, 1, 1, 1, 1, 1)
    assert plant.trim_sums((0, 1, 1, 1, 1, 1)) == (0, 0)
    assert plant.choices_from_pins(selm, sell, pos_p ^ 0b111111, "n") == (0, 1, 1, 1, 1, 1)
    assert plant.trim_sums((2, 3, 0, 0, 0, 0)) == (8, 8)
    with pytest.raises(PlantError):
        plant.choices_from_pins(0b1, 0b1, 0, "p")
    with pytest.raises(PlantError):
        plant.choices_from_pins(0, 0b111111, 0, "q")


def test_stuck_and_bad_requests(curves):
    p = Plant(curves, stuck=1)
    assert all(p.decide(NODE_A, s, c, 0, 0, 3) == 1 for s in (0, 1) for c in (0, 1023))
    q = Plant(curves)
    with pytest.raises(PlantError):
        q.decide(NODE_A, 0, 1024, 28, 28, 3)
    with pytest.raises(PlantError):
        q.decide(NODE_A, 0, 100, 64, 28, 3)
    with pytest.raises(PlantError):
        q.decide_pins(0b0011, 0, 100, 28, 28, 3, (63, 0, 1), (63, 0, 62))
    with pytest.raises(PlantError):
        q.decide(PAD_P, 0, 100, 28, 28, 2)


def test_curves_round_trip_and_garbled(curves, tmp_path):
    f = tmp_path / "c.json"
    curves.save_json(f)
    back = plant.Curves.load_json(f)
    assert np.array_equal(back.node_a_v, curves.node_a_v)
    d = json.loads(f.read_text())
    d["ladder_v"] = d["ladder_v"][:1000]
    f.write_text(json.dumps(d))
    with pytest.raises(PlantError):
        plant.Curves.load_json(f)
    f.write_text("{not json")
    with pytest.raises(PlantError):
        plant.Curves.load_json(f)
    with pytest.raises(PlantError):
        plant.Curves.load_json(tmp_path / "missing.json")


def test_rlm_es_formula_both_orders():
    assert plant.rlm([-300, -108, 108, 300]) == pytest.approx(0.920, abs=1e-3)
    assert plant.rlm([300, 108, -108, -300]) == pytest.approx(0.920, abs=1e-3)
    assert plant.rlm([-0.3, -0.14, 0.1, 0.3]) == pytest.approx(0.6, abs=1e-9)
    assert plant.rlm([0.3, 0.1, -0.14, -0.3]) == pytest.approx(0.6, abs=1e-9)


def test_offset_follows_a_steep_curve_between_its_points(curves):
    # the bench's eight points with a 30 mV hand-over between 0.26 and 0.36 V, and a node A near it
    curves.cmp_cm_v = np.array([0.10, 0.23, 0.26, 0.30, 0.33, 0.36, 0.49, 0.62])
    curves.cmp_offset_v = np.array([-0.3, 3.7, 1.5, -5.6, -17.6, -26.8, -29.3, -30.3]) * 1e-3
    p = Plant(curves, noise=False)
    assert p.offset(0.315) == pytest.approx(-11.6e-3)
    assert p.offset(0.05) == pytest.approx(-0.3e-3) and p.offset(0.70) == pytest.approx(-30.3e-3)
    # swap = 0 at the ladder code just above node A + offset decides 0, the one below it 1
    v = p.node_a(28)
    lad = curves.ladder_v
    trip = next(c for c in range(1024) if p.decide(NODE_A, 0, c, 28, 28, 3) == 0)
    cm = 0.5 * (v + lad[trip])
    assert v - lad[trip] + p.offset(cm) <= 0 < v - lad[trip - 1] + p.offset(0.5 * (v + lad[trip - 1]))
    assert lad[trip] == pytest.approx(v + p.offset(cm), abs=0.7e-3)


def test_curves_with_falling_common_modes_fail(curves):
    d = curves.to_dict()
    d["cmp_cm_v"] = [0.10, 0.33, 0.30, 0.62]
    d["cmp_offset_v"] = [0.0, 0.0, 0.0, 0.0]
    with pytest.raises(PlantError):
        plant.Curves.from_dict(d)
