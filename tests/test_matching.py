# ------------------------------------------------------------------
# test_matching.py: unit mismatch of MS against Pelgrom's hand figure
# ------------------------------------------------------------------

import math

import pytest

from risprim.kit import load
from risprim.sizing import operating_point
from risprim.sizing.matching import (MARGIN_LIMIT, SIGMA_LIMIT, MatchingError, headroom,
                                     main, margin_meets, mismatch_deck, monte_carlo,
                                     nominal_vgs, parse_currents, pelgrom_pct, sigma_meets,
                                     spread, unit_gm_id)

KITS = ("sky130", "sg13g2")


# ------------------------------------------------------------------
# Simulated spread against the hand figure
# ------------------------------------------------------------------
# 60 samples keep the run short; their sigma is known to about 9 %, so
# the 0.75 to 1.33 window passes a right figure and fails a factor of 2
# (a coefficient read as a variance, or W L counted twice).

@pytest.mark.parametrize("kit_name", KITS)
def test_unit_sigma_against_pelgrom(tmp_path, kit_name):
    kit = load(kit_name)
    vgs = nominal_vgs(kit, tmp_path / "nominal")
    mean, sigma = spread(monte_carlo(kit, vgs, 60, 1, tmp_path / "mismatch"))
    hand = pelgrom_pct(kit, unit_gm_id(kit))
    assert mean == pytest.approx(0.5e-6, rel=0.02)
    assert 0.75 < sigma / hand < 1.33


def test_pelgrom_hand_figure():
    # sg13g2 2/10 um at gm/ID 7.44 /V: sqrt((7.44 * 7)^2 + 5^2) mV / sqrt(20) um
    expected = math.hypot(7.44 * 7e-3, 5e-3) / math.sqrt(20.0) * 100
    assert pelgrom_pct("sg13g2", 7.44) == pytest.approx(expected)
    assert pelgrom_pct("sky130", 7.15) == pytest.approx(7.15 * 8.2e-3 / math.sqrt(24) * 100)


def test_unit_gm_id_comes_from_the_tt_table():
    for kit_name in KITS:
        kit = load(kit_name)
        direct = operating_point(kit_name, "nmos", "tt", 0.5e-6, kit.unit["source_w"],
                                 kit.unit["source_l"], 0.45).gm_id
        assert unit_gm_id(kit) == unit_gm_id(kit_name) == direct
        assert 5.0 < direct < 10.0


def test_kits_carry_their_pelgrom_coefficients():
    assert load("sky130").mismatch == {"nmos": (8.2, 0.0), "pmos": (12.0, 0.0)}
    assert load("sg13g2").mismatch == {"nmos": (7.0, 0.5), "pmos": (4.5, 0.4)}


@pytest.mark.parametrize("kit_name", KITS)
def test_headroom_at_ss_hot_low(tmp_path, kit_name):
    room = headroom(load(kit_name), tmp_path)
    assert room["vdsat"] < room["vds"] < 0.45
    assert margin_meets(room["vds"] - room["vdsat"])


# ------------------------------------------------------------------
# Limits, just past each edge
# ------------------------------------------------------------------

def test_sigma_limit_edges():
    assert sigma_meets(SIGMA_LIMIT)
    assert sigma_meets(SIGMA_LIMIT - 1e-4)
    assert not sigma_meets(SIGMA_LIMIT + 1e-4)
    with pytest.raises(MatchingError):
        sigma_meets(float("nan"))


def test_margin_limit_edges():
    assert margin_meets(MARGIN_LIMIT)
    assert margin_meets(MARGIN_LIMIT + 1e-4)
    assert not margin_meets(MARGIN_LIMIT - 1e-4)
    with pytest.raises(MatchingError):
        margin_meets(float("nan"))


# ------------------------------------------------------------------
# Bad output and too few samples
# ------------------------------------------------------------------

GOOD = "i(vd1) = -5.01e-07\ni(vd2) = -4.99e-07\ni(vd3) = -5.00e-07\n"


def test_good_output_reads():
    assert parse_currents(GOOD, 3) == [5.01e-07, 4.99e-07, 5.00e-07]
    mean, sigma = spread(parse_currents(GOOD, 3))
    assert mean == pytest.approx(5e-7) and sigma == pytest.approx(0.2)


def test_garbled_output_fails():
    with pytest.raises(MatchingError):
        parse_currents(GOOD.replace("-4.99e-07", "-4.99e-0x"), 3)
    with pytest.raises(MatchingError):
        parse_currents(GOOD.replace("-4.99e-07", "nan"), 3)
    with pytest.raises(MatchingError):
        parse_currents(GOOD.replace("-4.99e-07", "4.99e-07"), 3)


def test_short_output_fails():
    with pytest.raises(MatchingError, match="2 of 3"):
        parse_currents(GOOD.splitlines()[0] + "\n" + GOOD.splitlines()[2], 3)
    with pytest.raises(MatchingError, match="0 of 3"):
        parse_currents("Error: no such vector\n", 3)


def test_fewer_than_two_samples_are_refused():
    with pytest.raises(MatchingError):
        spread([5e-7])
    with pytest.raises(MatchingError):
        spread([])
    with pytest.raises(MatchingError):
        mismatch_deck(load("sg13g2"), 0.8, 1, 1)


def test_failed_run_exits_non_zero(monkeypatch, capsys):
    import risprim.sizing.matching as matching

    def garbled(*_):
        raise MatchingError("ngspice printed 3 of 200 currents")
    monkeypatch.setattr(matching, "monte_carlo", garbled)
    assert main(["--kit", "sg13g2"]) == 1
    assert "failed" in capsys.readouterr().out


def test_wide_spread_exits_non_zero(monkeypatch, capsys):
    import risprim.sizing.matching as matching

    def wide(_kit, _vgs, samples, _seed, _folder):
        return [0.5e-6 * (1 + 0.03 * (-1) ** k) for k in range(samples)]
    monkeypatch.setattr(matching, "monte_carlo", wide)
    assert main(["--kit", "sg13g2", "--samples", "10"]) == 1
    assert "exceeds 1.5 %" in capsys.readouterr().out
