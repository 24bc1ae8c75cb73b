import re

import pytest

from conftest import ROOT, run_like_signoff

BENCH = ROOT / 'benches' / 'pd.sp'
STANDIN = ROOT / 'tests' / 'cases' / 'pd_standin.spice'
SUPPLY_NODES_V = 6.6             # vdd_gm and vdd_bias, each with its own shunt
HELD_V = 1.65


def run_pd(folder, params='', temp=27, standin=None):
    """The pd bench as signoff runs it, on the stand-in cell."""
    result, _ = run_like_signoff(folder, BENCH, (standin or STANDIN.read_text()) + params, temp)
    values = {name: float(text) for name, text in re.findall(r'^(\w+) = (\S+)\s*$', result.stdout, re.MULTILINE)}
    return result.returncode, values, result.stdout + result.stderr


def share_nA(gain):
    """Shunt current that the supplies carry at 1e14 ohm."""
    return (SUPPLY_NODES_V + gain * HELD_V) / 1e14 * 1e9


# KNOWN VALUES
@pytest.mark.parametrize('temp', [27, 0, 70])
def test_shunt_current_is_taken_out(tmp_path, temp):
    code, values, output = run_pd(tmp_path, temp=temp)
    assert code == 0, output[-3000:]
    assert values['idd_pd_nA'] == pytest.approx(0.030, abs=1e-7)
    assert values['idd_pd_gm_nA'] == pytest.approx(0.010, abs=1e-7)
    assert values['idd_pd_bias_nA'] == pytest.approx(0.020, abs=1e-7)
    assert values['idd_pd_shunt_nA'] == pytest.approx(share_nA(1), rel=1e-3)


# LIMITS OF THE SHUNT SHARE
@pytest.mark.parametrize('gain, void', [
    (9699.5, True),      # 0.16008 nA
    (9686.5, False),     # 0.15987 nA
    (-4.2, True),        # -0.33 fA
    (-3.8, False),       # +0.33 fA
])
def test_shunt_share_outside_its_bounds_voids_the_run(tmp_path, gain, void):
    code, values, output = run_pd(tmp_path, f'.param kshunt={gain}\n')
    if void:
        assert code != 0, output[-3000:]
        assert 'the shunts of 1e14 ohm carry' in output
        assert 'idd_pd_nA' not in values
    else:
        assert code == 0, output[-3000:]
        assert values['idd_pd_shunt_nA'] == pytest.approx(share_nA(gain), rel=1e-3)


# RAMPS THAT STOP
def test_ramp_that_stops_voids_the_run(tmp_path):
    code, values, output = run_pd(tmp_path, '.param tmax=50\n', temp=70)
    assert code != 0, output[-3000:]
    assert 'the ramp at 1e14 ohm did not reach' in output
    assert 'idd_pd_nA' not in values


def test_ramp_to_0_C_stays_under_the_limit_of_the_stand_in(tmp_path):
    code, values, output = run_pd(tmp_path, '.param tmax=50\n', temp=0)
    assert code == 0, output[-3000:]


def test_second_ramp_that_fails_voids_the_run(tmp_path):
    # Node weak sits at 1.65 V with shunts of 1e14 ohm and at 1.1 V with 5e13 ohm, where this
    # current has no value.
    standin = STANDIN.read_text().replace('.ends gmcell', 'bweak vdd_gm vss i = 1e-15 * sqrt(v(weak) - 1.3)\n.ends gmcell')
    code, values, output = run_pd(tmp_path, '.param rweak=1e14\n.nodeset v(xdut.weak)=1.65\n', standin=standin)
    assert code != 0, output[-3000:]
    assert 'the ramp at 5e13 ohm' in output
    assert 'idd_pd_nA' not in values


def test_first_ramp_with_the_weak_node_runs(tmp_path):
    standin = STANDIN.read_text().replace('.ends gmcell', 'bweak vdd_gm vss i = 1e-15 * sqrt(v(weak) - 1.0)\n.ends gmcell')
    code, values, output = run_pd(tmp_path, '.param rweak=1e14\n.nodeset v(xdut.weak)=1.65\n', standin=standin)
    assert code == 0, output[-3000:]
