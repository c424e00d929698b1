import json
import math

import numpy as np
import pytest

from hubmatch import model, model_bench

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def parameters(**changes):
    base = {"vdd": 1.2, "cap_scale": 1.0, "reservoir_units": 3, "replica_units": 1, "unit_um": 1.145,
            "vs": 0.44, "vref": 0.24, "reservoir_wire_f": 0.0, "line_wire_f": 9.8e-15, "lift_per_node_v": 0.001, "replica_rise_v": 0.002,
            "clk_to_eval_ns": 0.8, "eval_to_line_ns": 0.2, "clk_to_sae_ns": 1.9, "stack_current_a": 5e-6, "stack_tail_ns": 0.5, "node_capacitance_f": 0.0,
            "latch_match_offset_ns": 0.5, "latch_match_tau_ns": 0.04, "latch_miss_offset_ns": 0.4,
            "latch_miss_tau_ns": 0.03, "offset_sigma_v": 0.012, "noise_sigma_v": 0.001,
            "energy_j": {"rows": 1.2e-12}, "leakage_a": {"rows": 1e-7}}
    base.update(changes)
    return base


# SWING
def test_reservoir_ratio_gives_known_level():
    assert model.swing(1.2, 3e-15, 9e-15) == pytest.approx(0.3)
    assert model.swing(1.2, 1e-15, 1e-15) == pytest.approx(0.6)


def test_line_from_swing_inverts_the_share():
    line = model.line_from_swing(1.2, 3e-15, 0.3)
    assert line == pytest.approx(9e-15)
    with pytest.raises(model.ModelError):
        model.line_from_swing(1.2, 3e-15, 1.3)


def test_one_cmim_unit_follows_the_kit_expression():
    assert model.cmim(1, 1.145) == pytest.approx(2.15e-15, rel=0.01)
    assert model.cmim(3, 1.145) == pytest.approx(3 * model.cmim(1, 1.145))
    assert model.cmim(1, 1.145, 1.1) > model.cmim(1, 1.145) > model.cmim(1, 1.145, 0.9)


def test_swing_range_in_both_orders_of_corners():
    low, high = model.swing_range(1.2, 3, 1.145, 9e-15, 2e-15, scales=(0.9, 1.1))
    assert (low, high) == model.swing_range(1.2, 3, 1.145, 9e-15, 2e-15, scales=(1.1, 0.9))
    assert low < model.swing(1.2, model.cmim(3, 1.145), 11e-15) < high
    assert low == pytest.approx(model.swing(1.2, model.cmim(3, 1.145, 0.9), 9e-15 * 1.1 + 2e-15))


# KEYS
def test_reservoir_wiring_adds_to_the_cmim_units():
    values = parameters(reservoir_wire_f=2e-15)
    assert model.reservoir(values) == pytest.approx(model.cmim(3, 1.145) + 2e-15)
    low, high = model.swing_range(1.2, 3, 1.145, 9e-15, 2e-15, 2e-15, scales=(1.0, 1.0))
    assert low == high == pytest.approx(model.swing(1.2, model.cmim(3, 1.145) + 2e-15, 11e-15))


def test_stacks_of_known_keys():
    assert model.stacks("*" * 15 + "1", "x" * 15 + "1") == (0, 31)
    assert model.stacks("*" * 15 + "0", "x" * 15 + "1") == (1, 30)
    assert model.stacks("x" * 16, "n" * 16) == (0, 0)
    assert model.stacks("1" * 16, "n" * 16) == (16, 0)
    assert model.stacks(*model.heavy_key(3)) == (3, 26)
    assert model.stacks(*model.masked_key(3)) == (3, 0)


# SENSE ERRORS
def test_known_margin_gives_known_rate():
    three_sigma = model.KICKBACK_V + 3 * 0.01
    assert model.error_log10(three_sigma, 0.01) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)


def test_factor_of_two_and_swapped_sign_are_caught():
    three_sigma = model.KICKBACK_V + 3 * 0.01
    six_sigma = model.KICKBACK_V + 6 * 0.01
    assert model.error_log10(six_sigma, 0.01) < model.error_log10(three_sigma, 0.01) - 5
    assert model.error_log10(model.KICKBACK_V - 3 * 0.01, 0.01) > math.log10(0.5)


def test_far_tail_stays_finite_and_falls():
    assert model.tail_log10(29.9) > model.tail_log10(30.1) > model.tail_log10(60)
    assert model.tail_log10(30.0) == pytest.approx(math.log10(0.5 * math.erfc(30 / math.sqrt(2))), abs=0.01)


def test_line_falls_at_its_mean_current_then_decays():
    values = parameters(lift_per_node_v=0.0)
    line = model.line_from_swing(1.2, model.reservoir(values), 0.44)
    slope = 5e-6 * 1e-9 / line
    linear = (0.44 - 0.24) / slope
    assert model.line_at(values, 1, 0, linear / 2) == pytest.approx(0.34)
    assert model.line_at(values, 1, 0, linear + 0.5) == pytest.approx(0.24 / math.e)
    assert model.line_at(values, 2, 0, linear / 2 + 0.25) == pytest.approx(0.24 / math.e)
    assert model.line_at(values, 0, 0, 5.0) == pytest.approx(0.44)
    assert model.line_at(parameters(lift_per_node_v=0.001), 0, 10, 5.0) == pytest.approx(0.45)


def test_floating_nodes_slow_the_fall():
    values = parameters(lift_per_node_v=0.0)
    line = model.line_from_swing(1.2, model.reservoir(values), 0.44)
    doubled = dict(values, node_capacitance_f=line / 10)
    assert model.line_at(doubled, 1, 10, 1.0) == pytest.approx(model.line_at(values, 1, 0, 0.5))


def test_node_capacitance_fit_recovers_a_known_value():
    values = parameters()
    seen = model.line_at(dict(values, node_capacitance_f=0.2e-15), 1, 30, 1.2)
    assert model.fit_node_capacitance(values, 1, 30, 1.2, seen) == pytest.approx(0.2e-15, rel=1e-6)
    assert model.fit_node_capacitance(values, 1, 30, 1.2, 0.0) == 0.0
    with pytest.raises(model.ModelError):
        model.fit_node_capacitance(values, 1, 30, 1.2, 0.5)
    with pytest.raises(model.ModelError):
        model.fit_node_capacitance(values, 1, 0, 1.2, 0.1)


def test_more_missing_bits_read_wrongly_less_often():
    rates = model.miss_sense_rates(parameters())
    heaviest = [rate for _, _, rate in rates["heaviest"]]
    assert all(later <= earlier for earlier, later in zip(heaviest, heaviest[1:]))
    masked = [rate for _, _, rate in rates["masked"]]
    assert masked[0] <= heaviest[0]


def test_full_match_margin_is_the_share_difference():
    smallest, _ = model.match_read_as_miss(parameters())
    assert smallest == pytest.approx(0.44 - 0.24 - 0.002)


# DELAY
def test_latch_fit_recovers_known_line():
    points = [(difference, 0.5 + 0.04 * math.log(1 / difference)) for difference in (0.2, 0.1, 0.05)]
    offset, tau = model.fit_latch(points)
    assert offset == pytest.approx(0.5) and tau == pytest.approx(0.04)
    assert model.fit_latch(list(reversed(points))) == pytest.approx((offset, tau))


def test_latch_fit_and_delay_refuse_bad_input():
    with pytest.raises(model.ModelError):
        model.fit_latch([(0.1, 0.6), (0.1, 0.7)])
    with pytest.raises(model.ModelError):
        model.fit_latch([(0.1, 0.6), (-0.1, 0.7)])
    with pytest.raises(model.ModelError):
        model.latch_delay(0.5, 0.04, -0.01)


def test_search_time_adds_sae_and_latch():
    values = parameters()
    expected = 1.9 + 0.5 + 0.04 * math.log(1 / (0.44 - 0.24 - 0.002))
    assert model.search_time(values, "x" * 16, "x" * 16) == pytest.approx(expected)


def test_slowest_in_both_orders():
    assert model.slowest([("a", 2.0), ("b", 3.0)]) == ("b", 3.0)
    assert model.slowest([("b", 3.0), ("a", 2.0)]) == ("b", 3.0)
    with pytest.raises(model.ModelError):
        model.slowest([])


def test_error_is_symmetric_and_scaled():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model.error_pct(4.0, 2.0) == pytest.approx(100.0)


# CURRENT
def test_known_energy_gives_known_current():
    parts = model.supply_current(parameters())
    assert parts["rows"] == pytest.approx(1.2e-12 * 20e6 / 1.2)
    assert parts["leakage"] == pytest.approx(1e-7)


# PARAMETER FILE
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"vdd": 1.2,')
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_missing_or_wrong_parameter_fails(tmp_path):
    path = tmp_path / "parameters.json"
    values = parameters()
    del values["vs"]
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError, match="vs"):
        model.load_parameters(path)
    path.write_text(json.dumps(parameters(vref="0.24")))
    with pytest.raises(model.ModelError, match="vref"):
        model.load_parameters(path)
    path.write_text(json.dumps(parameters(energy_j={"rows": None})))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_good_parameter_file_loads(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    assert model.load_parameters(path)["vs"] == 0.44


# BENCH READERS
def test_flat_noise_density_integrates_to_known_sigma():
    frequency = np.geomspace(1e6, 1e11, 51)
    density = np.full_like(frequency, 1e-8)
    assert model_bench.noise_sigma(frequency, density, 1e7, 1e9) == pytest.approx(1e-8 * math.sqrt(1e9 - 1e7),
                                                                                 rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_sigma(frequency, density, 1e5, 1e9)


def test_noise_file_must_hold_its_columns(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1e6 1e-8 1e-3\n1e7 1e-8 1e-3\n")
    frequency, density = model_bench.read_noise(path)
    assert list(frequency) == [1e6, 1e7] and list(density) == [1e-8, 1e-8]
    path.write_text("time v(out)\n0 1\n1 2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_noise(path)
    path.write_text("frequency inoise_spectrum\n1e6 nan\n1e7 1e-8\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_noise(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_noise(tmp_path / "none.dat")


def test_offset_record_interpolates_in_common_mode(tmp_path):
    path = tmp_path / "offset.csv"
    path.write_text("# a comment line\ncase,common_mode_mv,mean_mv,sigma_mv,samples,corner,commit\n"
                    "input,300,0,99,30,slow,abc\nall,450,0,9,30,slow,abc\nall,250,0,13,30,slow,abc\n")
    assert model_bench.offset_sigma(path, 0.35) == pytest.approx(0.011)
    assert model_bench.offset_sigma(path, 0.1) == pytest.approx(0.013)


def test_offset_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_sigma(tmp_path / "none.csv", 0.3)
    path = tmp_path / "offset.csv"
    path.write_text("case,common_mode_mv,mean_mv,sigma_mv\nall,250,0,thirteen\nall,450,0,9\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_sigma(path, 0.3)
    path.write_text("case,common_mode_mv,mean_mv,sigma_mv\nall,250,0,13\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_sigma(path, 0.3)


def test_extracted_capacitance_by_net():
    netlist = CASES / "extracted_row.spice"
    assert model_bench.wire_capacitance(netlist) == pytest.approx(3e-15)
    nets = model_bench.net_capacitances(netlist, model_bench.LATCH_PREFIX)
    assert nets["xsense_xsa_outx"] == pytest.approx(1.5e-15)
    assert nets["MATCH"] == pytest.approx(0.5e-15)
    assert "ML" not in nets and "other_ML" not in nets
    assert model_bench.wire_capacitance(netlist, "ML", "VSS") == pytest.approx(2e-15)
    assert model_bench.wire_capacitance(netlist, "xsense_xsa_outx", "VSS") == pytest.approx(0.5e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_capacitance(netlist, "RML")


def test_cmim_units_of_each_reservoir():
    netlist = CASES / "extracted_row.spice"
    assert model_bench.cmim_units(netlist, "xsense_reservoir") == (2, 1.145)
    assert model_bench.cmim_units(netlist, "xsense_reference") == (1, 1.145)
    with pytest.raises(model_bench.BenchError):
        model_bench.cmim_units(netlist, "ML")


def test_unlike_cmim_units_fail(tmp_path):
    path = tmp_path / "row.spice"
    path.write_text(".subckt match_core ML VSS\nX1 r VSS cap_cmim l=1.145u w=1.145u\nX2 r VSS cap_cmim l=2u w=2u\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.cmim_units(path, "r")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "row.spice"
    path.write_text(".subckt match_core ML\nC1 ML VSS two\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.wire_capacitance(path)


def test_parts_must_be_a_table(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters(leakage_a=1e-7)))
    with pytest.raises(model.ModelError, match="table"):
        model.load_parameters(path)
