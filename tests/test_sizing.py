from pathlib import Path

import numpy as np
import pytest

from dataclasses import replace

from lna import lut, operating, schematic, sizing

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "lut"
PREDICTION = ROOT / "lna" / "prediction.csv"
TOLERANCE_DB = 0.010

# A table small enough to build in a few seconds: two lengths, two body biases, coarse sweeps.
TINY = lut.Grid(lengths=(0.15, 0.5), vsb=(0.0, 0.4), vgs_step=0.1, vds_step=0.3, vmax=1.8,
                noise_vgs=(0.6, 0.9, 1.2), noise_vds=(0.3, 0.9), noise_freq=(1e8, 1e9))


@pytest.fixture(scope="module")
def model():
    if not TABLES.is_dir():
        pytest.fail(f"{TABLES} is missing: build the tables with python3 -m lna.lut first")
    return operating.Model(TABLES)


# Two values on every axis, around the point where the whole-space search ends.
REDUCED = sizing.Space(gmid1=(10.0, 12.0), length=(0.18, 0.25), ratio=(2.3, 2.6), drop=(0.35, 0.45), tail_gmid=(9.0, 12.0),
                       tail_margin=(0.20, 0.26), follower_ma=(1.6, 2.0), follower_l=(0.18, 0.25), vx=(0.55, 0.60),
                       out_level=(0.60, 0.70), sink_drop=(0.10, 0.15))


@pytest.fixture(scope="module")
def chosen():
    return sizing.read_sizes(PREDICTION)


@pytest.fixture(scope="module")
def searched(model):
    chosen, *_ = sizing.design(model, REDUCED, sizing.FREE, size=4, log=lambda *_: None)
    return chosen


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    lut.build(folder, jobs=1, devices=("nfet_01v8",), corners=("tt",), grid=TINY, passives=False, log=lambda *_: None)
    return lut.Table(folder / "nfet_01v8_tt.npz")


# SIZING


def test_chosen_sizes_match_every_range_at_tt(model, chosen):
    figures = sizing.evaluate(chosen, "tt", model)
    for gain_range in sizing.RANGES:
        assert abs(figures[f"mismatch_{gain_range}_db"]) < TOLERANCE_DB, gain_range


def test_schematic_carries_the_chosen_point(chosen):
    drawn = schematic.core_sizes(ROOT / "xschem")
    for name, value in drawn.items():
        assert value == pytest.approx(getattr(chosen, name), abs=1e-6), name


def test_schematic_sizes_match_every_range_at_tt(model, chosen):
    figures = sizing.evaluate(replace(chosen, **schematic.core_sizes(ROOT / "xschem")), "tt", model)
    for gain_range in sizing.RANGES:
        assert abs(figures[f"mismatch_{gain_range}_db"]) < TOLERANCE_DB, gain_range


def test_chosen_sizes_match_the_input(model, chosen):
    figures = sizing.evaluate(chosen, "tt", model)
    assert figures["rin_hg_ohm"] == pytest.approx(50.0, abs=1.0)


LOADS = ("rap_units", "rbp_units", "rcp_units", "ran_units", "rbn_units", "rcn_units")


def test_drawn_loads_are_whole_units_of_one_resistor(chosen):
    drawn = schematic.core_sizes(ROOT / "xschem")
    assert drawn["unit_w"] == sizing.UNIT_W
    assert (drawn["rap_units"], drawn["ran_units"]) == sizing.LOAD_UNITS
    assert all(float(getattr(chosen, name)).is_integer() for name in LOADS)


def test_multi_finger_devices_use_the_tabulated_finger():
    for name, width in schematic.finger_widths(ROOT / "xschem").items():
        assert width == pytest.approx(lut.FINGER_W), name


def test_tail_keeps_its_margin_at_every_corner():
    table = sizing.read_predictions(PREDICTION)
    for corner in lut.DESIGN_CORNERS:
        assert table[corner]["margin_tail_v"] >= 0.1, corner


def test_prediction_rows_name_their_corner(model):
    rows = [line.split(",") for line in PREDICTION.read_text().splitlines() if line and not line.startswith("#")]
    assert tuple(rows[0]) == sizing.HEADER
    for corner, process, vdd, temp, res, *_ in rows[1:]:
        c = lut.CORNERS[corner]
        assert (process, float(vdd), float(temp), res) == (c.process, c.vdd, c.temp, c.passives)


def test_old_prediction_header_is_refused(tmp_path):
    old = tmp_path / "prediction.csv"
    old.write_text("corner,quantity,value,unit\ntt,gain_hg_db,16.0,dB\n")
    with pytest.raises(ValueError):
        sizing.read_predictions(old)


def test_lone_finger_shifts_apart_from_a_wide_one_at_ss(model):
    # The kit scales the ss threshold shift by the instance width, so a lone finger carries a
    # different current than one finger of a wide instance at the same bias; at tt they agree.
    wide = model.tables["nfet_01v8_lvt"]["ss_cold"]
    lone = model.table("m2", "ss_cold")
    ratio = float(lone("id", 0.18, 0.7, 1.0) / wide("id", 0.18, 0.7, 1.0))
    assert abs(ratio - 1) > 0.01
    typical = model.tables["nfet_01v8_lvt"]["tt"]
    assert float(model.table("m2", "tt")("id", 0.18, 0.7, 1.0) / typical("id", 0.18, 0.7, 1.0)) == pytest.approx(1, rel=2e-3)


def test_prediction_table_belongs_to_its_sizes(model, chosen):
    table = sizing.read_predictions(PREDICTION)
    assert set(table) == set(lut.CORNERS)
    assert all(set(sizing.PREDICTED) <= set(rows) for rows in table.values())
    figures = sizing.evaluate(chosen, "tt", model)
    for name in ("gain_hg_db", "nf_hg_500m_db", "mismatch_hg_db", "mismatch_lg_db", "mismatch_r3_db", "gain_r3_db",
                 "r3_step_db", "nf_r3_500m_db", "s11_r3_db", "i_m1_ma", "idd_hg_ma"):
        assert table["tt"][name] == pytest.approx(figures[name], abs=2e-4)


def test_third_range_step_lies_between_5_and_7_db_at_every_corner():
    table = sizing.read_predictions(PREDICTION)
    for corner in lut.CORNERS:
        assert 5.0 < table[corner]["r3_step_db"] < 7.0, corner
        assert table[corner]["r3_step_db"] == pytest.approx(table[corner]["gain_lg_db"] - table[corner]["gain_r3_db"],
                                                             abs=2e-4), corner


def test_search_from_scratch_matches_every_range(model, searched):
    figures = sizing.evaluate(searched, "tt", model)
    for gain_range in sizing.RANGES:
        assert abs(figures[f"mismatch_{gain_range}_db"]) < TOLERANCE_DB, gain_range


def test_search_from_scratch_ends_on_whole_counts(model, searched):
    counts = ("m1_fingers", "m2_fingers", "tail_fingers", "sf_fingers", "sink_fingers", "swp_fingers", "swn_fingers",
              "swcp_fingers", "swcn_fingers") + LOADS
    assert all(float(getattr(searched, name)).is_integer() for name in counts)
    for segment, share in (("rb", sizing.FREE.switch_share), ("rc", sizing.FREE.third_share)):
        floor_p, floor_n = sizing.switch_floor(searched, model, share, segment)
        p_name, n_name = sizing.SWITCHES[segment]
        assert getattr(searched, p_name) >= floor_p, p_name
        assert getattr(searched, n_name) >= floor_n, n_name


def test_grid_spreads_a_sub_grid_to_every_point():
    grid = sizing.Grid.of(REDUCED)
    sub = grid.sub("vx", "length", "sink_drop")
    place = grid.spread(sub)
    for name in sub.axes:
        assert np.array_equal(sub.value(name)[place], grid.value(name))


def test_beta_multiplier_follows_the_corner(model):
    assert model.unit_current("tt") == pytest.approx(25e-6, rel=1e-3)
    # Slow devices and high poly give less current, fast and low poly more.
    assert model.unit_current("ss_cold") < model.unit_current("tt") < model.unit_current("ff_hot")


def test_sizes_line_is_required(tmp_path):
    stale = tmp_path / "prediction.csv"
    stale.write_text("# no sizes here\ncorner,quantity,value,unit\ntt,gain_hg_db,16.0,dB\n")
    with pytest.raises(ValueError):
        sizing.read_sizes(stale)


# LOOKUP


def test_lookup_returns_tabulated_values_at_grid_points(tiny):
    rng = np.random.default_rng(20241)
    for _ in range(12):
        i, j, k, m = (int(rng.integers(n)) for n in (tiny.length.size, tiny.vsb.size, tiny.vds.size, tiny.vgs.size))
        point = tiny.at(tiny.length[i], tiny.vgs[m], tiny.vds[k], tiny.vsb[j])
        for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd"):
            assert float(point[name]) == pytest.approx(float(tiny.data[name][i, j, k, m]), rel=1e-9, abs=1e-25)


def test_noise_lookup_returns_tabulated_values_at_grid_points(tiny):
    for k, vds in enumerate(tiny.noise_vds):
        for m, vgs in enumerate(tiny.noise_vgs):
            value = tiny.noise(0.5, vgs, vds, 0.4, tiny.freq)
            assert np.allclose(value, tiny.data["sid"][1, 1, k, m], rtol=1e-9)


def test_lone_view_reads_the_lone_finger_tables(tiny):
    lone = tiny.lone()
    point = lone.at(tiny.length[1], tiny.vgs[5], tiny.vds[3], tiny.vsb[1])
    for name in ("id", "gm", "cgg", "cdb"):
        assert float(point[name]) == pytest.approx(float(tiny.data["single_" + name][1, 1, 3, 5]), rel=1e-6, abs=1e-25)
    value = lone.noise(0.5, tiny.noise_vgs[1], tiny.noise_vds[1], 0.4, tiny.freq)
    assert np.allclose(value, tiny.data["single_sid"][1, 1, 1, 1], rtol=1e-6)
    # A lone finger has a whole drain to itself, a wide one shares it with a neighbour.
    assert float(point["cdb"]) > 1.5 * float(tiny.at(tiny.length[1], tiny.vgs[5], tiny.vds[3], tiny.vsb[1])["cdb"])


def test_lookup_between_grid_points_lies_between_them(tiny):
    low, high = tiny("id", 0.15, 0.8, 0.9), tiny("id", 0.15, 0.9, 0.9)
    assert low < tiny("id", 0.15, 0.85, 0.9) < high


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lut.Table(tmp_path / "nfet_01v8_tt.npz")
