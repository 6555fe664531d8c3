from pathlib import Path

import pytest

from aalu import fits


def synthetic_table(bands=8, base=2.0e9, step=0.015, fine=0.03):
    table = {}
    for band in range(bands):
        middle = base * (1 + step) ** band
        table[band] = {1.0: middle * (1 - fine / 2), 1.5: middle, 2.0: middle * (1 + fine / 2)}
    return table


def test_fine_range_is_relative_and_positive():
    ranges = fits.fine_range(synthetic_table(fine=0.03))
    assert all(value == pytest.approx(0.03) for value in ranges.values())


def test_band_overlap_known_answer():
    # fine range 3% against a 1.5% step leaves about one step of overlap
    overlap = fits.band_overlap(synthetic_table(step=0.015, fine=0.03))
    assert overlap == pytest.approx(1.0, abs=0.03)


def test_band_overlap_gap_is_negative():
    assert fits.band_overlap(synthetic_table(step=0.02, fine=0.01)) < 0


def test_band_overlap_wrong_sign_step():
    table = synthetic_table()
    table[4], table[5] = table[5], table[4]
    assert fits.band_overlap(table) == -1.0


def test_failed_point_is_skipped_by_limits():
    table = synthetic_table(step=0.015, fine=0.01)
    table[0][1.0] = None
    assert fits.fnat_low(table) == pytest.approx(table[0][1.5])
    assert fits.fnat_high(table) == pytest.approx(table[7][2.0])


def test_null_prefers_mid_vtune():
    table = synthetic_table(bands=8, base=2.4e9, step=0.015, fine=0.03)
    null = fits.null_from_table(table, f_target=2.5e9)
    assert abs(null["vtune"] - 1.5) < 0.5
    row = table[null["band"]]
    assert row[1.0] <= 2.5e9 <= row[2.0]
    assert null["code"] == round((null["vtune"] - 1.0) * 63)
    assert null["kvco"] > 0


def test_null_outside_every_band():
    assert fits.null_from_table(synthetic_table(), f_target=10e9) is None


def test_staircase_holds_each_level_until_the_next_edge():
    text = fits._staircase([(0.0, 1.0), (1e-9, 1.5)])
    values = [float(x) for x in text.split()]
    assert values == pytest.approx([0.0, 1.0, 1e-9, 1.0, 1e-9 + fits.EDGE, 1.5])


def test_band_reversals_none_in_a_monotonic_table():
    assert fits.band_reversals(synthetic_table()) == {}


def test_band_reversals_names_the_falling_step():
    table = synthetic_table(bands=6)
    table[3], table[4] = table[4], table[3]
    reversals = fits.band_reversals(table)
    assert sorted(reversals) == [3]
    assert reversals[3] == pytest.approx(1 / 1.015 - 1, rel=1e-6)


def test_band_reversals_flat_step_counts():
    table = synthetic_table(bands=4)
    table[2] = dict(table[1])
    assert sorted(fits.band_reversals(table)) == [1]


def preset_figures(code):
    return {"dac_out": 1.0 + code / 63, "dac_gate": 0.9, "bias_ring": 90e-6 + code * 1e-9,
            "bias_buf": 91e-6, "bias_pg": 92e-6}


def test_block_bias_takes_the_currents_at_code_0_and_both_dac_ends(monkeypatch, tmp_path):
    runs = []

    def run(folder, deck, params=None, corner=None, extra=None):
        runs.append((Path(folder).name, params["code"], corner))
        return preset_figures(params["code"])

    monkeypatch.setattr(fits.spice, "run", run)
    bias = fits.block_bias("ss", tmp_path)
    assert sorted(runs) == [("dac0", 0, "ss"), ("dac63", 63, "ss")]
    assert bias["currents"] == {"ring": 90e-6, "buf": 91e-6, "pg": 92e-6}
    assert (bias["dac_low"], bias["dac_high"]) == (1.0, 2.0)


@pytest.mark.parametrize("name", ["dac_out", "bias_pg"])
def test_preset_point_without_a_figure_fails(monkeypatch, tmp_path, name):
    def run(folder, deck, params=None, corner=None, extra=None):
        figures = preset_figures(params["code"])
        del figures[name]
        return figures

    monkeypatch.setattr(fits.spice, "run", run)
    with pytest.raises(fits.spice.SpiceError, match=name):
        fits.preset_point(tmp_path, "tt", 0)


def test_bias_params_refuse_an_unknown_output_or_current():
    assert fits.bias_params({"ring": 90e-6}) == {"iring": "9.0000e-05"}
    with pytest.raises(ValueError):
        fits.bias_params({"dac": 90e-6})
    with pytest.raises(ValueError):
        fits.bias_params({"ring": 9e-6})
