import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wiring  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "wiring")


def table_of(name):
    with open(os.path.join(CASES, name)) as handle:
        return wiring.couplings(handle.read())


def run(name):
    script = os.path.join(ROOT, "benches", "wiring.py")
    env = {**os.environ, "SIGNOFF_NETLIST": os.path.join(CASES, name)}
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key] = float(value)
    return result.returncode, values


def test_known_totals_count_the_partner_twice():
    code, values = run("balanced.spice")
    assert code == 0
    # 3 to vss, 1 to out_n, 0.02 from phi1, and 0.5 to sum_n counted twice
    assert values["sum_p_ff"] == pytest.approx(5.02)
    assert values["sum_n_ff"] == pytest.approx(5.03)
    assert values["sum_node_ff"] == pytest.approx(5.03)
    assert values["out_p_ff"] == pytest.approx(10 + 1 + 4)
    assert values["out_n_ff"] == pytest.approx(10.2 + 1 + 4)
    assert values["out_node_ff"] == pytest.approx(15.2)


def test_pair_imbalance_names_its_aggressor():
    table = table_of("balanced.spice")
    value, culprit = wiring.imbalance(table, "xota_fold_p", "xota_fold_n")
    assert value == pytest.approx(0.3e-15)
    assert culprit == "ib"
    value, culprit = wiring.imbalance(table, "out_p", "out_n")
    assert value == pytest.approx(0.2e-15)
    assert culprit == "vss"


def test_pair_imbalance_either_side():
    swapped = {frozenset(("xota_fold_p", "ib")): 0.1e-15, frozenset(("xota_fold_n", "ib")): 0.4e-15}
    assert wiring.imbalance(swapped, "xota_fold_p", "xota_fold_n")[0] == pytest.approx(0.3e-15)
    assert wiring.imbalance(swapped, "xota_fold_n", "xota_fold_p")[0] == pytest.approx(0.3e-15)


def test_clock_into_summing_nodes_takes_the_larger():
    code, values = run("balanced.spice")
    assert values["clock_sum_ff"] == pytest.approx(0.03)
    table = {frozenset(("phi1", "sum_p")): 0.05e-15, frozenset(("xint_phi2_top", "sum_n")): 0.02e-15}
    assert wiring.clock_into(table, wiring.SUMMING) == (pytest.approx(0.05e-15), "phi1")
    table = {frozenset(("phi1", "sum_p")): 0.02e-15, frozenset(("xint_phi2_top", "sum_n")): 0.05e-15}
    assert wiring.clock_into(table, wiring.SUMMING) == (pytest.approx(0.05e-15), "xint_phi2_top")


def test_clock_names():
    assert wiring.is_clock("phi1")
    assert wiring.is_clock("xint_phi2_late_b")
    assert wiring.is_clock("xota_phi1_b")
    assert not wiring.is_clock("sum_p")
    assert not wiring.is_clock("xcmp_drain_p")


def test_other_cells_are_not_read():
    table = table_of("balanced.spice")
    assert frozenset(("a", "b")) not in table


def test_scales():
    assert wiring.value_of("1.5f") == pytest.approx(1.5e-15)
    assert wiring.value_of("30a") == pytest.approx(30e-18)
    assert wiring.value_of("2e-15") == pytest.approx(2e-15)
    with pytest.raises(wiring.WiringError):
        wiring.value_of("1.2x")


@pytest.mark.parametrize("name", ["no_modulator.spice", "garbled.spice", "missing.spice"])
def test_bad_netlists_fail(name):
    code, values = run(name)
    assert code != 0
    assert not values


def test_unset_netlist_fails():
    script = os.path.join(ROOT, "benches", "wiring.py")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_mirrored_aggressors_are_compared_with_their_images():
    table = {frozenset(("sum_n", "out_p")): 1e-15, frozenset(("sum_p", "out_n")): 1e-15}
    assert wiring.imbalance(table, "out_p", "out_n")[0] == pytest.approx(0.0)
    table[frozenset(("sum_p", "out_n"))] = 1.4e-15
    value, culprit = wiring.imbalance(table, "out_p", "out_n")
    assert value == pytest.approx(0.4e-15)
    assert culprit in ("sum_p", "sum_n")
